// Tag controller testbench

`timescale 1ns / 1ps

module tag_logic_tb;

    // protocol
    localparam real CLOCK_NS = 1.0e3 / 1.92;
    localparam real GAP_NS = 3000.0;
    localparam real ZERO_NS = 1500.0;
    localparam real ONE_NS = 5000.0;
    localparam int ARM_SAMPLES = 16;
    localparam int REPLY_CLOCKS = 16;

    // stream
    localparam real LEAD_NS = 10000.0;
    localparam real IDLE_NS = 10000.0;
    // Give a matching frame 22 us of carrier: the reply and 16 samples to arm again take about 20 us
    localparam real REPLY_IDLE_NS = 22000.0;
    localparam real TAIL_NS = 12000.0;
    localparam real GLITCH_SAMPLES = 0.9;
    localparam int MAX_SEGMENTS = 256;
    localparam int MAX_FRAMES = 32;

    // slicer budgets, carrier edge to envelope crossing
    localparam real FALL_LONGEST_NS = 500.0;
    localparam real RISE_LONGEST_NS = 300.0;
    localparam real RX_VALID_NS = 20.0;
    localparam int PHASES = 8;
    // Release at every clock at two phases of each delay pair, and at the other six only before the
    // first frame: every clock at every phase would take four to six minutes
    localparam int SWEPT_PHASE_STEP = 4;

    // one controller a lane, each released on its own clock of the same stream
    localparam int LANES = 512;
    localparam int MAX_REPLIES = 16;
    localparam int PRE_CLOCKS = 4;
    localparam int LISTED_FAILURES = 20;

    logic clk;
    logic carrier;
    logic analog;
    event pass_start;

    // stream of carrier segments
    real segment_ns [MAX_SEGMENTS];
    logic segment_on [MAX_SEGMENTS];
    int segments;
    real stream_ns;

    // frames in the stream
    string frame_name [MAX_FRAMES];
    real frame_start_ns [MAX_FRAMES];
    real frame_end_ns [MAX_FRAMES];
    logic frame_match [MAX_FRAMES];
    int frame_boundary [MAX_FRAMES];
    int frames;

    // present case
    real fall_ns, rise_ns, offset_ns;
    int case_index;
    real stream_start;
    logic reset_seen = 1'b0;

    // lanes
    int release_at [LANES];
    int last_clock [LANES];
    int reply_count [LANES];
    real reply_ns [LANES * MAX_REPLIES];

    int failures = 0;
    int unknowns = 0;
    int replies_seen = 0;
    int window_releases = 0;
    int window_matches = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= LISTED_FAILURES) $display("FAIL case %0d: %s", case_index, message);
        if (failures == LISTED_FAILURES) $display("further failures are counted, not listed");
    endtask

    // time of rising clock edge n from the start of the stream
    function automatic real edge_ns(input int n);
        return offset_ns + n * CLOCK_NS;
    endfunction

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic lane_clk;
        logic rst_n;
        logic rx;
        wire inhibit, mod;

        tag_logic #(.ID(3'b101)) dut (
            .clk(lane_clk),
            .rst_n(rst_n),
            .rx(rx),
            .inhibit(inhibit),
            .mod(mod)
        );

        // Slicer latch: RX valid shortly after each rising edge, forced high while inhibited
        always @(posedge lane_clk) rx <= #(RX_VALID_NS) analog || inhibit;

        // Assert reset with an edge at the pass start, as the power-on reset does. Clock the lane from two
        // clocks before its release, which comes half a clock before its edge, to its last clock.
        always @(pass_start) begin
            rst_n = 1'b0;
            #1;
            if ((^{inhibit, mod}) === 1'bx) unknowns = unknowns + 1;
            if (release_at[lane] >= 0) begin
                real edge_time;
                edge_time = stream_start + edge_ns(release_at[lane] - 2);
                for (int n = release_at[lane] - 2; n <= last_clock[lane]; n++) begin
                    #(edge_time - CLOCK_NS / 2.0 - $realtime) lane_clk = 1'b0;
                    if (n == release_at[lane]) rst_n = 1'b1;
                    #(edge_time - $realtime) lane_clk = 1'b1;
                    edge_time = edge_time + CLOCK_NS;
                end
                #(CLOCK_NS / 2.0) lane_clk = 1'b0;
            end
        end

        // Check outputs 1 ns after each change, once both have settled. Test for unknowns with a reduction
        // XOR: under Icarus 13, $isunknown reported known zeros as unknown.
        always @(inhibit, mod) begin
            #1;
            if (reset_seen) begin
                if ((^{inhibit, mod}) === 1'bx) unknowns = unknowns + 1;
                if (mod === 1'b1 && inhibit !== 1'b1)
                    fail($sformatf("release %0d: mod without inhibit at %0.0f ns", release_at[lane],
                                   $realtime - stream_start));
            end
        end

        // Record each reply and check its shape clock by clock
        always @(posedge inhibit) begin
            if (reply_count[lane] < MAX_REPLIES)
                reply_ns[lane * MAX_REPLIES + reply_count[lane]] = $realtime - stream_start;
            reply_count[lane] = reply_count[lane] + 1;
            if (carrier !== 1'b1)
                fail($sformatf("release %0d: reply starts without carrier at %0.0f ns", release_at[lane],
                               $realtime - stream_start));
            for (int i = 0; i <= REPLY_CLOCKS; i++) begin
                @(negedge clk);
                if (inhibit !== (i < REPLY_CLOCKS) || mod !== (i < REPLY_CLOCKS && i % 8 < 2)) begin
                    fail($sformatf("release %0d: reply clock %0d has inhibit %b mod %b", release_at[lane], i,
                                   inhibit, mod));
                    break;
                end
            end
        end
    end

    task automatic add_segment(input logic on, input real duration);
        if (segments == MAX_SEGMENTS) $fatal(1, "stream longer than %0d segments", MAX_SEGMENTS);
        segment_on[segments] = on;
        segment_ns[segments] = duration;
        segments = segments + 1;
        stream_ns = stream_ns + duration;
    endtask

    // carrier that gives RX exactly this many samples at every clock phase
    task automatic add_samples(input logic on, input real samples);
        add_segment(on, samples * CLOCK_NS + (on ? rise_ns - fall_ns : fall_ns - rise_ns));
    endtask

    task automatic begin_frame(input string name, input logic match);
        if (frames == MAX_FRAMES) $fatal(1, "stream longer than %0d frames", MAX_FRAMES);
        frame_name[frames] = name;
        frame_start_ns[frames] = stream_ns;
        frame_match[frames] = match;
    endtask

    task automatic end_frame();
        frame_end_ns[frames] = stream_ns;
        frames = frames + 1;
    endtask

    // Start bit and address at the nominal symbol lengths; complete = 0 drops the closing interrupt
    task automatic add_frame(input string name, input logic [3:0] symbols, input logic complete,
                             input logic glitch, input logic match);
        begin_frame(name, match);
        for (int i = 3; i >= 0; i--) begin
            add_segment(1'b0, GAP_NS);
            if (glitch && i == 3) begin
                add_segment(1'b1, ONE_NS / 2.0);
                add_samples(1'b0, GLITCH_SAMPLES);
                add_segment(1'b1, ONE_NS / 2.0);
            end else begin
                add_segment(1'b1, symbols[i] ? ONE_NS : ZERO_NS);
            end
        end
        if (complete) add_segment(1'b0, GAP_NS);
        end_frame();
    endtask

    // Symbols of an exact number of high samples each, start bit first
    task automatic add_sampled_frame(input string name, input int start, input int high, input int middle,
                                     input int low, input logic match);
        int samples [4];
        samples[0] = start;
        samples[1] = high;
        samples[2] = middle;
        samples[3] = low;
        begin_frame(name, match);
        for (int i = 0; i < 4; i++) begin
            add_segment(1'b0, GAP_NS);
            add_samples(1'b1, samples[i]);
        end
        add_segment(1'b0, GAP_NS);
        end_frame();
    endtask

    // frames for the present slicer delays
    task automatic build_stream();
        segments = 0;
        stream_ns = 0.0;
        frames = 0;
        add_segment(1'b1, LEAD_NS);
        for (int id = 0; id < 8; id++) begin
            add_frame($sformatf("id %b", 3'(id)), {1'b1, 3'(id)}, 1'b1, 1'b0, id == 5);
            add_segment(1'b1, id == 5 ? REPLY_IDLE_NS : IDLE_NS);
        end
        add_frame("101 after 111", 4'b1101, 1'b1, 1'b0, 1'b1);
        add_segment(1'b1, REPLY_IDLE_NS);
        add_frame("start bit 0", 4'b0101, 1'b1, 1'b0, 1'b0);
        add_samples(1'b1, ARM_SAMPLES);
        add_frame("101 armed by 16 samples", 4'b1101, 1'b1, 1'b0, 1'b1);
        add_segment(1'b1, REPLY_IDLE_NS);
        add_frame("id 100", 4'b1100, 1'b1, 1'b0, 1'b0);
        add_samples(1'b1, ARM_SAMPLES - 1);
        add_frame("101 after 15 samples", 4'b1101, 1'b1, 1'b0, 1'b0);
        add_segment(1'b1, IDLE_NS);
        add_frame("101 aborted", 4'b1101, 1'b0, 1'b0, 1'b0);
        add_segment(1'b1, IDLE_NS);
        add_frame("101 after an aborted 101", 4'b1101, 1'b1, 1'b0, 1'b1);
        add_segment(1'b1, REPLY_IDLE_NS);
        add_frame("101 with a glitch", 4'b1101, 1'b1, 1'b1, 1'b1);
        add_segment(1'b1, REPLY_IDLE_NS);
        // decision threshold: 7 high samples read 1, 6 read 0
        add_sampled_frame("101 of 7 and 6 samples", 7, 7, 6, 7, 1'b1);
        add_segment(1'b1, REPLY_IDLE_NS);
        add_sampled_frame("start bit of 6 samples", 6, 7, 3, 7, 1'b0);
        add_segment(1'b1, IDLE_NS);
        // abort: 15 high samples are a 1, 16 end the frame
        add_sampled_frame("101 with a 15-sample 1", 7, 15, 3, 7, 1'b1);
        add_segment(1'b1, REPLY_IDLE_NS);
        add_sampled_frame("101 with a 16-sample 1", 7, 16, 3, 7, 1'b0);
        add_segment(1'b1, TAIL_NS);
    endtask

    // last release clock that leaves the decoder 16 high samples before the frame's first low sample
    function automatic int arm_boundary(input int f);
        int first_low;
        first_low = $rtoi($floor((frame_start_ns[f] + fall_ns - offset_ns) / CLOCK_NS)) + 1;
        return first_low - (ARM_SAMPLES - 1);
    endfunction

    // Stop a lane at the start of the frame after the first frame that begins 16 samples or more after
    // its release. Every lane leaves that frame in the same state, so the lanes released before the first
    // frame, which run the whole stream, check the rest; this keeps the run near a minute.
    function automatic int lane_end(input int release_clock, input int clocks);
        if (release_clock >= frame_boundary[0]) begin
            for (int f = 0; f < frames - 1; f++)
                if (release_clock < frame_boundary[f])
                    return $rtoi((frame_start_ns[f + 1] - offset_ns) / CLOCK_NS);
        end
        return clocks - 1;
    endfunction

    // one pass of the stream, every lane released on its own clock
    task automatic run_pass(input int clocks);
        for (int lane = 0; lane < LANES; lane++) reply_count[lane] = 0;
        stream_start = $realtime + (PRE_CLOCKS + 1) * CLOCK_NS;
        reset_seen = 1'b1;
        carrier = 1'b1;
        analog = 1'b1;
        -> pass_start;
        fork
            begin : clock
                for (int n = -PRE_CLOCKS; n < clocks; n++) begin
                    #(stream_start + edge_ns(n) - CLOCK_NS / 2.0 - $realtime) clk = 1'b0;
                    #(stream_start + edge_ns(n) - $realtime) clk = 1'b1;
                end
                #(CLOCK_NS / 2.0) clk = 1'b0;
            end
            begin : carrier_stream
                real t;
                t = 0.0;
                for (int s = 0; s < segments; s++) begin
                    #(stream_start + t - $realtime) carrier = segment_on[s];
                    t = t + segment_ns[s];
                end
            end
            // envelope crossing, delayed by the direction's analog delay
            begin : analog_stream
                real t;
                t = 0.0;
                for (int s = 0; s < segments; s++) begin
                    #(stream_start + t + (segment_on[s] ? rise_ns : fall_ns) - $realtime);
                    analog = segment_on[s];
                    t = t + segment_ns[s];
                end
            end
        join
        #(CLOCK_NS);
    endtask

    // Match each lane's replies to frames
    task automatic check_lanes();
        int seen [MAX_FRAMES];
        int release_clock, frame, last_frame;
        real t;
        for (int lane = 0; lane < LANES; lane++) begin
            release_clock = release_at[lane];
            if (release_clock < 0) continue;
            for (int f = 0; f < frames; f++) seen[f] = 0;
            last_frame = frames - 1;
            while (last_frame >= 0 && frame_start_ns[last_frame] >= edge_ns(last_clock[lane]))
                last_frame = last_frame - 1;
            if (reply_count[lane] > MAX_REPLIES)
                fail($sformatf("release %0d: %0d replies", release_clock, reply_count[lane]));
            for (int k = 0; k < reply_count[lane] && k < MAX_REPLIES; k++) begin
                t = reply_ns[lane * MAX_REPLIES + k];
                frame = -1;
                for (int f = 0; f < frames; f++)
                    if (t >= frame_end_ns[f] && t <= frame_end_ns[f] + 4.0 * CLOCK_NS) frame = f;
                replies_seen = replies_seen + 1;
                if (frame < 0)
                    fail($sformatf("release %0d: reply at %0.0f ns ends no frame", release_clock, t));
                else seen[frame] = seen[frame] + 1;
            end
            for (int f = 0; f <= last_frame; f++) begin
                if (!frame_match[f] || release_clock > frame_boundary[f]) begin
                    if (seen[f] > 0)
                        fail($sformatf("release %0d: false match on frame %0d (%s)", release_clock, f,
                                       frame_name[f]));
                end else if (release_clock < frame_boundary[f]) begin
                    if (seen[f] != 1)
                        fail($sformatf("release %0d: frame %0d (%s) answered %0d times", release_clock, f,
                                       frame_name[f], seen[f]));
                end else begin
                    // exactly 16 samples: the release may take effect a clock late
                    window_releases = window_releases + 1;
                    if (seen[f] == 1) window_matches = window_matches + 1;
                    if (seen[f] > 1)
                        fail($sformatf("release %0d: frame %0d (%s) answered %0d times", release_clock, f,
                                       frame_name[f], seen[f]));
                end
            end
        end
    endtask

    initial begin
        int last_release, clocks, cases, failures_before;
        logic swept;
        string releases;
        clk = 1'bx;
        carrier = 1'bx;
        analog = 1'bx;
        cases = 4 * PHASES;
        case_index = 0;
        fall_ns = 0.0;
        rise_ns = 0.0;
        build_stream();
        $display("stream: %0d frames, %0.1f us; %0d slicer cases", frames, stream_ns / 1000.0, cases);

        // both ends of each delay budget
        for (int fall = 0; fall < 2; fall++) begin
            for (int rise = 0; rise < 2; rise++) begin
                fall_ns = fall * FALL_LONGEST_NS;
                rise_ns = rise * RISE_LONGEST_NS;
                build_stream();
                for (int phase = 0; phase < PHASES; phase++) begin
                    // clock edges off the carrier's 100 ns grid
                    offset_ns = (phase + 0.5) * CLOCK_NS / PHASES;
                    case_index = case_index + 1;
                    failures_before = failures;
                    for (int f = 0; f < frames; f++) frame_boundary[f] = arm_boundary(f);
                    clocks = $rtoi((stream_ns - offset_ns) / CLOCK_NS);
                    swept = phase % SWEPT_PHASE_STEP == 0;
                    if (swept) begin
                        last_release = $rtoi((frame_end_ns[frames - 1] - offset_ns) / CLOCK_NS) + 1;
                        releases = "every clock";
                    end else begin
                        last_release = frame_boundary[0] - 1;
                        releases = "before the first frame";
                    end
                    for (int first = 0; first <= last_release; first = first + LANES) begin
                        for (int lane = 0; lane < LANES; lane++) begin
                            release_at[lane] = first + lane <= last_release ? first + lane : -1;
                            last_clock[lane] = lane_end(release_at[lane], clocks);
                        end
                        run_pass(clocks);
                        check_lanes();
                    end
                    $display("case %0d of %0d: fall %0.1f us, rise %0.1f us, phase %0d/8, %0d releases %s, failures %0d",
                             case_index, cases, fall_ns / 1000.0, rise_ns / 1000.0, phase, last_release + 1,
                             releases, failures - failures_before);
                end
            end
        end

        $display("releases that leave exactly 16 samples before a 101: %0d, answered %0d", window_releases,
                 window_matches);
        $display("replies = %0d", replies_seen);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures > 0 || unknowns > 0) $fatal(1, "the controller bench failed");
        $finish;
    end

endmodule
