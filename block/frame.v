// ------------------------------------------------------------------
// frame.v   telemetry frame block: scrambler and frame counter
// ------------------------------------------------------------------
// Every state register is an instance of frame_lfsr_reg or
// frame_count_reg, whose cells are chosen by regs_mavote.v or
// regs_baseline.v. The registers have no reset, so frame_start loads
// the scrambler seed and clears the counter through the next-state
// logic; an all-zero scrambler would otherwise stay at zero.

module frame (
    input  wire       clk,
    input  wire       frame_start,
    input  wire       data_in,
    output wire       data_out,
    output wire [7:0] count
);

    localparam [15:0] SEED = 16'hACE1;

    wire        start;
    wire [15:0] state;
    wire        feedback;
    wire [15:0] state_next;
    wire [7:0]  count_next;

    frame_start_filter u_start (.a(frame_start), .y(start));

    // x^16 + x^14 + x^13 + x^11 + 1, shifted towards bit 15
    assign feedback   = state[15] ^ state[13] ^ state[12] ^ state[10];
    assign state_next = start ? SEED : {state[14:0], feedback};

    // additive scrambler
    assign data_out = data_in ^ state[15];

    // clock cycles since the last frame start
    assign count_next = start ? 8'd0 : count + 8'd1;

    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : lfsr
            frame_lfsr_reg u_reg (.clk(clk), .d(state_next[i]), .q(state[i]));
        end
        for (i = 0; i < 8; i = i + 1) begin : counter
            frame_count_reg u_reg (.clk(clk), .d(count_next[i]), .q(count[i]));
        end
    endgenerate

endmodule
