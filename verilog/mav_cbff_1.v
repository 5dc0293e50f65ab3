// ------------------------------------------------------------------
// mav_cbff_1.v   CBFF-S rising-edge D flip-flop, function model
// ------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine

primitive mav_udp_dff (Q, D, CLK);
  output Q;
  reg Q;
  input D, CLK;
  table
  // D   CLK   : Q  : Q+
     0   (01)  : ?  : 0 ;
     1   (01)  : ?  : 1 ;
     0   (x1)  : 0  : 0 ;
     1   (x1)  : 1  : 1 ;
     0   (0x)  : 0  : 0 ;
     1   (0x)  : 1  : 1 ;
     ?   (?0)  : ?  : - ;
     ?   (1x)  : ?  : - ;
     *   ?     : ?  : - ;
  endtable
endprimitive

module mav_cbff_1 (CLK, D, Q);
  input  CLK;
  input  D;
  output Q;

  mav_udp_dff core (Q, D, CLK);
endmodule

`endcelldefine
