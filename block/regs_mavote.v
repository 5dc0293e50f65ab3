// ------------------------------------------------------------------
// regs_mavote.v   frame block registers from the mavote cells
// ------------------------------------------------------------------

module frame_lfsr_reg (input wire clk, input wire d, output wire q);
    mav_cbff_1 u_ff (.CLK(clk), .D(d), .Q(q));
endmodule

module frame_count_reg (input wire clk, input wire d, output wire q);
    mav_cbff_1 u_ff (.CLK(clk), .D(d), .Q(q));
endmodule

// frame_start enters unfiltered until mav_gfilt_1 is drawn
module frame_start_filter (input wire a, output wire y);
    assign y = a;
endmodule
