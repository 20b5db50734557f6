// ============================================================================
//  sequencer_no_reset.v - small netlist with a flop that has no reset
// ============================================================================

// TMQ comes from a flop whose reset is tied off, so it stays unknown until
// an access loads it. The reset test must count exactly that output.
module passim_sequencer(CLK, A0, A1, A2, A3, D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11,
  D12, D13, D14, D15, RE, WE, TM, VGOOD, DONE, TA, TW, DWL, PRDONE, PDONE, RD, WR, ASSIST, PRE,
  TMQ, AQ0, AQ1, AQ2, AQ3, DQ0, DQ1, DQ2, DQ3, DQ4, DQ5, DQ6, DQ7, DQ8, DQ9, DQ10, DQ11, DQ12,
  DQ13, DQ14, DQ15, RDY);
  input CLK, A0, A1, A2, A3, D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15;
  input RE, WE, TM, VGOOD, DONE, TA, TW, DWL, PRDONE, PDONE;
  output RD, WR, ASSIST, PRE, TMQ, AQ0, AQ1, AQ2, AQ3, RDY;
  output DQ0, DQ1, DQ2, DQ3, DQ4, DQ5, DQ6, DQ7, DQ8, DQ9, DQ10, DQ11, DQ12, DQ13, DQ14, DQ15;
  wire high, low, sync_first, sync_second, access_clock;

  sg13g2_tiehi tie_high (.L_HI(high));
  sg13g2_tielo tie_low (.L_LO(low));

  sg13g2_dfrbp_1 \sync_first$reg  (.CLK(CLK), .D(high), .RESET_B(VGOOD), .Q(sync_first));
  sg13g2_dfrbp_1 \sync_second$reg  (.CLK(CLK), .D(sync_first), .RESET_B(VGOOD), .Q(sync_second));
  sg13g2_buf_2 ready_buffer (.A(sync_second), .X(RDY));

  sg13g2_and2_1 access_gate (.A(CLK), .B(RE), .X(access_clock));
  sg13g2_dfrbp_1 tm_register (.CLK(access_clock), .D(TM), .RESET_B(high), .Q(TMQ));

  assign {RD, WR, ASSIST} = {low, low, low};
  assign PRE = high;
  assign {AQ3, AQ2, AQ1, AQ0} = {low, low, low, low};
  assign {DQ15, DQ14, DQ13, DQ12, DQ11, DQ10, DQ9, DQ8} = {8{low}};
  assign {DQ7, DQ6, DQ5, DQ4, DQ3, DQ2, DQ1, DQ0} = {8{low}};
endmodule
