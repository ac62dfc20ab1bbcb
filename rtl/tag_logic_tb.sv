// Tag controller testbench

`timescale 1ns / 1ps

module tag_logic_tb;

    localparam real CLOCK_NS = 1.0e3 / 1.92;
    localparam real GAP_NS = 3000.0;
    localparam real ZERO_NS = 4000.0;
    localparam real ONE_NS = 8000.0;
    localparam real IDLE_NS = 40000.0;
    localparam real LEAD_NS = 30000.0;
    localparam real GLITCH_NS = 500.0;
    localparam int MAX_SEGMENTS = 256;
    localparam int MAX_FRAMES = 16;
    localparam int REPLY_CLOCKS = 32;

    // Decoder arms 24 clocks after reset; releases this close to a frame may go either way
    localparam int SURE_ARMED = 30;
    localparam int SURE_UNARMED = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic carrier = 1'b1;
    logic rx = 1'b1;
    wire inhibit, mod;

    // stream of carrier segments
    real segment_ns [MAX_SEGMENTS];
    logic segment_on [MAX_SEGMENTS];
    int segments = 0;
    real stream_ns = 0.0;

    // frames in the stream
    real frame_start_ns [MAX_FRAMES];
    real frame_end_ns [MAX_FRAMES];
    logic frame_match [MAX_FRAMES];
    int frames = 0;

    int failures = 0;
    int unknowns = 0;
    int replies_seen = 0;
    int release_clock;
    int clock_index;
    real start_time_ns;
    int last_release;

    tag_logic #(.ID(3'b101)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .rx(rx),
        .inhibit(inhibit),
        .mod(mod)
    );

    task automatic add_segment(input logic on, input real duration);
        segment_on[segments] = on;
        segment_ns[segments] = duration;
        segments = segments + 1;
        stream_ns = stream_ns + duration;
    endtask

    // Add a frame of a start bit and three address bits; complete = 0 drops the closing interrupt
    task automatic add_frame(input logic start, input logic [2:0] address, input logic complete,
                             input logic glitch);
        logic [3:0] symbols;
        symbols = {start, address};
        frame_start_ns[frames] = stream_ns;
        for (int i = 3; i >= 0; i--) begin
            add_segment(1'b0, GAP_NS);
            if (glitch && i == 3) begin
                add_segment(1'b1, ONE_NS / 2.0);
                add_segment(1'b0, GLITCH_NS);
                add_segment(1'b1, ONE_NS / 2.0 - GLITCH_NS);
            end else begin
                add_segment(1'b1, symbols[i] ? ONE_NS : ZERO_NS);
            end
        end
        if (complete) add_segment(1'b0, GAP_NS);
        frame_end_ns[frames] = stream_ns;
        frame_match[frames] = complete && start && address == 3'b101;
        frames = frames + 1;
        add_segment(1'b1, IDLE_NS);
    endtask

    // Slicer: carrier sampled on each rising clock, forced high while inhibited
    always @(posedge clk) rx <= #20 carrier || inhibit;

    // Count unknown outputs after reset is asserted
    always @(negedge clk) begin
        if ((^{inhibit, mod}) === 1'bx) unknowns = unknowns + 1;
    end

    task automatic play_stream();
        for (int s = 0; s < segments; s++) begin
            carrier = segment_on[s];
            #(segment_ns[s]);
        end
    endtask

    task automatic run_clock(input int count);
        repeat (count) begin
            #(CLOCK_NS / 2.0) clk = 1'b1;
            #(CLOCK_NS / 2.0) clk = 1'b0;
        end
    endtask

    // Check a reply's shape, clock by clock on falling edges
    task automatic check_reply(input int frame);
        for (int i = 0; i < REPLY_CLOCKS; i++) begin
            if (!inhibit || mod !== ((i % 8) < 2)) begin
                $display("FAIL release %0d frame %0d: reply clock %0d inhibit %b mod %b",
                         release_clock, frame, i, inhibit, mod);
                failures = failures + 1;
                return;
            end
            @(negedge clk);
        end
        if (inhibit || mod) begin
            $display("FAIL release %0d frame %0d: reply longer than %0d clocks",
                     release_clock, frame, REPLY_CLOCKS);
            failures = failures + 1;
        end
    endtask

    // One pass of the stream with reset released on a given clock
    task automatic run_release(input int release_at);
        int frame_seen [MAX_FRAMES];
        int total_clocks;
        real now_ns, start_clock;
        logic matched;
        int last_frame;

        release_clock = release_at;
        total_clocks = $rtoi(stream_ns / CLOCK_NS);
        for (int f = 0; f < frames; f++) frame_seen[f] = 0;
        // Assert reset with an edge, as the power-on reset does
        rst_n = 1'b1;
        carrier = 1'b1;
        #1 rst_n = 1'b0;
        #1;

        fork
            play_stream();
            begin
                for (clock_index = 0; clock_index < total_clocks; clock_index++) begin
                    if (clock_index == release_at) rst_n = 1'b1;
                    #(CLOCK_NS / 2.0) clk = 1'b1;
                    #(CLOCK_NS / 4.0);
                    if (mod && !inhibit) begin
                        $display("FAIL release %0d: mod without inhibit at clock %0d",
                                 release_at, clock_index);
                        failures = failures + 1;
                    end
                    #(CLOCK_NS / 4.0) clk = 1'b0;
                end
            end
            begin : watch
                forever begin
                    @(posedge inhibit);
                    now_ns = $realtime - start_time_ns;
                    if (!carrier) begin
                        $display("FAIL release %0d: reply starts without carrier", release_at);
                        failures = failures + 1;
                    end
                    matched = 1'b0;
                    for (int f = 0; f < frames; f++) begin
                        if (now_ns >= frame_end_ns[f] && now_ns <= frame_end_ns[f] + 4.0 * CLOCK_NS) begin
                            matched = 1'b1;
                            last_frame = f;
                            frame_seen[f] = frame_seen[f] + 1;
                            replies_seen = replies_seen + 1;
                            start_clock = frame_start_ns[f] / CLOCK_NS;
                            if (!frame_match[f] || release_at > start_clock - SURE_UNARMED) begin
                                $display("FAIL release %0d: false match on frame %0d", release_at, f);
                                failures = failures + 1;
                            end
                        end
                    end
                    if (!matched) begin
                        $display("FAIL release %0d: reply at %0.0f ns ends no frame", release_at, now_ns);
                        failures = failures + 1;
                    end
                    @(negedge clk);
                    check_reply(last_frame);
                end
            end
        join_any
        disable fork;

        for (int f = 0; f < frames; f++) begin
            start_clock = frame_start_ns[f] / CLOCK_NS;
            if (frame_match[f] && release_at <= start_clock - SURE_ARMED && frame_seen[f] != 1) begin
                $display("FAIL release %0d: frame %0d answered %0d times", release_at, f, frame_seen[f]);
                failures = failures + 1;
            end
        end
    endtask

    initial begin
        // Build the stream: every ID, a 101 after 111, a bad start bit, an aborted 101, a glitched 101
        add_segment(1'b1, LEAD_NS);
        for (int id = 0; id < 8; id++) add_frame(1'b1, 3'(id), 1'b1, 1'b0);
        add_frame(1'b1, 3'b101, 1'b1, 1'b0);
        add_frame(1'b0, 3'b101, 1'b1, 1'b0);
        add_frame(1'b1, 3'b101, 1'b0, 1'b0);
        add_frame(1'b1, 3'b101, 1'b1, 1'b1);
        $display("stream: %0d frames, %0.1f us", frames, stream_ns / 1000.0);

        // Release reset on every clock up to the last frame
        last_release = $rtoi(frame_start_ns[frames - 1] / CLOCK_NS);
        for (int r = 0; r <= last_release; r++) begin
            start_time_ns = $realtime;
            run_release(r);
            if (r % 200 == 0)
                $display("release %0d of %0d, replies %0d, failures %0d", r, last_release, replies_seen, failures);
        end

        $display("replies = %0d", replies_seen);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
