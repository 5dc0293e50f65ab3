// ------------------------------------------------------------------
// regs_baseline.v   frame block registers from the kit's flip-flop
// ------------------------------------------------------------------

module frame_lfsr_reg (input wire clk, input wire d, output wire q);
    sg13g2_dfrbp_1 u_ff (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(q), .Q_N());
endmodule

module frame_count_reg (input wire clk, input wire d, output wire q);
    sg13g2_dfrbp_1 u_ff (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(q), .Q_N());
endmodule

module frame_start_filter (input wire a, output wire y);
    assign y = a;
endmodule
