// Tag controller

module tag_logic #(
    parameter logic [2:0] ID = 3'b101
) (
    input  logic clk,
    input  logic rst_n,
    input  logic rx,
    output logic inhibit,
    output logic mod
);

    // RX high samples to arm the decoder, and to abort a frame
    localparam int ARM_SAMPLES = 16;
    // RX high samples that read as a 1
    localparam int ONE_SAMPLES = 7;
    // 2 subcarrier periods at CLK/8
    localparam int REPLY_CLOCKS = 16;
    localparam int RUN_BITS = $clog2(ARM_SAMPLES > REPLY_CLOCKS ? ARM_SAMPLES : REPLY_CLOCKS);

    typedef enum logic [2:0] {
        IDLE,
        ARMED,
        GAP,
        CARRIER,
        WAIT,
        REPLY
    } state_t;

    state_t state, state_next;
    logic rx_now, rx_last;
    logic [RUN_BITS-1:0] run, run_next;
    logic [2:0] bits, bits_next;
    logic [1:0] count, count_next;
    logic line_low, bit_value;

    // A single low sample is a glitch; two in a row open an interrupt
    assign line_low = !rx_now && !rx_last;

    // Count high samples only, so that run is the number of high samples at the decision.
    // A run that also counted the interrupt's first low sample would read one more.
    assign bit_value = run >= RUN_BITS'(ONE_SAMPLES);

    // next state
    // run counts RX high samples while decoding and reply clocks while replying
    always_comb begin
        state_next = state;
        run_next = run;
        bits_next = bits;
        count_next = count;

        case (state)
            IDLE: begin
                if (line_low) begin
                    run_next = '0;
                end else if (rx_now) begin
                    if (run == RUN_BITS'(ARM_SAMPLES - 1)) state_next = ARMED;
                    else run_next = run + 1'b1;
                end
            end

            ARMED: begin
                if (line_low) begin
                    state_next = GAP;
                    bits_next = '0;
                    count_next = '0;
                end
            end

            // Both last samples were low, so the first high sample ends the interrupt
            GAP: begin
                if (rx_now) begin
                    state_next = CARRIER;
                    run_next = RUN_BITS'(1);
                end
            end

            CARRIER: begin
                if (line_low) begin
                    // Shift in by truncation: a part select here makes Icarus print a notice per instance
                    bits_next = 3'({bits, bit_value});
                    count_next = count + 2'd1;
                    if (count == 2'd3) begin
                        // fifth interrupt: start bit and address together
                        if ({bits, bit_value} == {1'b1, ID}) state_next = WAIT;
                        else state_next = IDLE;
                        run_next = '0;
                    end else begin
                        state_next = GAP;
                    end
                end else if (rx_now) begin
                    // no symbol is this long: abort, the line is armed again
                    if (run == RUN_BITS'(ARM_SAMPLES - 1)) state_next = ARMED;
                    else run_next = run + 1'b1;
                end
            end

            // Wait for the carrier to return: there is nothing to reflect before it
            WAIT: begin
                if (rx_now) begin
                    state_next = REPLY;
                    run_next = '0;
                end
            end

            REPLY: begin
                if (run == RUN_BITS'(REPLY_CLOCKS - 1)) begin
                    state_next = IDLE;
                    run_next = '0;
                end else begin
                    run_next = run + 1'b1;
                end
            end

            default: state_next = IDLE;
        endcase
    end

    // registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            rx_now <= 1'b0;
            rx_last <= 1'b0;
            run <= '0;
            bits <= '0;
            count <= '0;
            inhibit <= 1'b0;
            mod <= 1'b0;
        end else begin
            state <= state_next;
            rx_now <= rx;
            rx_last <= rx_now;
            run <= run_next;
            bits <= bits_next;
            count <= count_next;
            inhibit <= state_next == REPLY;
            mod <= state_next == REPLY && run_next[2:0] < 3'd2;
        end
    end

endmodule

// Packed ports for d_cosim, which takes one input and one output vector
module tag_logic_cosim (
    input  logic [2:0] in,
    output logic [1:0] out
);

    tag_logic #(.ID(3'b101)) core (
        .clk(in[2]),
        .rst_n(in[1]),
        .rx(in[0]),
        .inhibit(out[1]),
        .mod(out[0])
    );

endmodule
