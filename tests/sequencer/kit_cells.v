// ============================================================================
//  kit_cells.v - functional stand-ins for kit cells in Icarus
// ============================================================================

`timescale 1ns/1ps

module sg13g2_lgcp_1 (output GCLK, input CLK, input GATE);
  reg enable;
  always @(CLK or GATE) if (!CLK) enable <= GATE;
  assign GCLK = CLK & enable;
endmodule

module sg13g2_buf_8 (output X, input A);
  assign X = A;
endmodule

module sg13g2_buf_2 (output X, input A);
  assign X = A;
endmodule

module sg13g2_and2_2 (output X, input A, input B);
  assign X = A & B;
endmodule
