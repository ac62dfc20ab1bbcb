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

    localparam int ARM_CLOCKS = 24;
    localparam int ONE_CLOCKS = 12;
    localparam int REPLY_CLOCKS = 32;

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
    logic [4:0] run, run_next;
    logic [3:0] bits, bits_next;
    logic [2:0] count, count_next;
    logic [4:0] phase, phase_next;
    logic line_low, bit_value;

    // A single low sample is a glitch; two in a row open an interrupt
    assign line_low = !rx_now && !rx_last;
    assign bit_value = run >= 5'(ONE_CLOCKS);

    // next state
    always_comb begin
        state_next = state;
        run_next = run;
        bits_next = bits;
        count_next = count;
        phase_next = phase;

        unique case (state)
            IDLE: begin
                if (line_low) begin
                    run_next = '0;
                end else if (run == 5'(ARM_CLOCKS - 1)) begin
                    state_next = ARMED;
                end else begin
                    run_next = run + 5'd1;
                end
            end

            ARMED: begin
                if (line_low) begin
                    state_next = GAP;
                    bits_next = '0;
                    count_next = '0;
                end
            end

            GAP: begin
                if (!line_low) begin
                    state_next = CARRIER;
                    run_next = 5'd1;
                end
            end

            CARRIER: begin
                if (line_low) begin
                    bits_next = {bits[2:0], bit_value};
                    count_next = count + 3'd1;
                    if (count == 3'd3) begin
                        if ({bits[2:0], bit_value} == {1'b1, ID}) state_next = WAIT;
                        else state_next = IDLE;
                        run_next = '0;
                    end else begin
                        state_next = GAP;
                    end
                end else if (run == 5'(ARM_CLOCKS - 1)) begin
                    state_next = ARMED;
                end else begin
                    run_next = run + 5'd1;
                end
            end

            // Wait for the carrier to return: there is nothing to reflect before it
            WAIT: begin
                if (rx_now) begin
                    state_next = REPLY;
                    phase_next = '0;
                end
            end

            REPLY: begin
                if (phase == 5'(REPLY_CLOCKS - 1)) begin
                    state_next = IDLE;
                    run_next = '0;
                end else begin
                    phase_next = phase + 5'd1;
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
            phase <= '0;
            inhibit <= 1'b0;
            mod <= 1'b0;
        end else begin
            state <= state_next;
            rx_now <= rx;
            rx_last <= rx_now;
            run <= run_next;
            bits <= bits_next;
            count <= count_next;
            phase <= phase_next;
            inhibit <= state_next == REPLY;
            mod <= state_next == REPLY && phase_next[2:0] < 3'd2;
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
