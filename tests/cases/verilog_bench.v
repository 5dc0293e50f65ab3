// ------------------------------------------------------------------
// verilog_bench.v   clocks 0 then 1 into the mav_cbff_1 model
// ------------------------------------------------------------------
// With -gspecify, -DRISE=ns and -DFALL=ns, Q is also checked 1 ps
// before and after each specified delay.
`timescale 1ns / 1ps

module verilog_bench;
  reg     clock  = 0;
  reg     data   = 0;
  integer errors = 0;
  wire    q;

  mav_cbff_1 dut (.CLK(clock), .D(data), .Q(q));

  task check(input expected, input integer step);
    if (q !== expected) begin
      $display("bench: step %0d Q is %b, expected %b", step, q, expected);
      errors = errors + 1;
    end
  endtask

  initial begin
    check(1'bx, 1);

    // clock in 0
    #10 clock = 1;
`ifdef FALL
    #(`FALL - 0.001) check(1'bx, 2);
    #0.002           check(1'b0, 3);
`endif
    #2 check(1'b0, 4);
    #8 clock = 0;
    data = 1;
    #2 check(1'b0, 5);

    // clock in 1
    #8 clock = 1;
`ifdef RISE
    #(`RISE - 0.001) check(1'b0, 6);
    #0.002           check(1'b1, 7);
`endif
    #2 check(1'b1, 8);
    data = 0;
    #2 check(1'b1, 9);

    if (errors == 0)
      $display("bench: pass");
    else
      $display("bench: %0d errors", errors);
    $finish;
  end
endmodule
