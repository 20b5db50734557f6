// ============================================================================
//  sequencer_reset.sv - reset test of the synthesised sequencer
// ============================================================================

`timescale 1ns/1ps

module reset_bench;

  // --------------------------------------------------------------------------
  //  Pins and core
  // --------------------------------------------------------------------------

  logic        CLK = 1'b0, RE = 1'b0, WE = 1'b0, TM = 1'b0, RET = 1'b1;
  logic [3:0]  A = 4'h9;
  logic [15:0] D = 16'hC35A;

  wire        RD, WR, ASSIST, PRE, TMQ, RDY;
  wire        VGOOD, DONE, TA, TW, DWL, PRDONE, PDONE;
  wire [3:0]  AQ;
  wire [15:0] DQ, Q;

  passim_sequencer sequencer (
    .CLK(CLK), .A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]),
    .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
    .D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]),
    .D15(D[15]),
    .RE(RE), .WE(WE), .TM(TM), .VGOOD(VGOOD), .DONE(DONE), .TA(TA), .TW(TW), .DWL(DWL),
    .PRDONE(PRDONE), .PDONE(PDONE),
    .RD(RD), .WR(WR), .ASSIST(ASSIST), .PRE(PRE), .TMQ(TMQ),
    .AQ0(AQ[0]), .AQ1(AQ[1]), .AQ2(AQ[2]), .AQ3(AQ[3]),
    .DQ0(DQ[0]), .DQ1(DQ[1]), .DQ2(DQ[2]), .DQ3(DQ[3]), .DQ4(DQ[4]), .DQ5(DQ[5]),
    .DQ6(DQ[6]), .DQ7(DQ[7]), .DQ8(DQ[8]), .DQ9(DQ[9]), .DQ10(DQ[10]), .DQ11(DQ[11]),
    .DQ12(DQ[12]), .DQ13(DQ[13]), .DQ14(DQ[14]), .DQ15(DQ[15]),
    .RDY(RDY)
  );

  passim_core_model core (
    .RET(RET), .RD(RD), .WR(WR), .ASSIST(ASSIST), .PRE(PRE), .TMQ(TMQ), .AQ(AQ), .DQ(DQ),
    .VGOOD(VGOOD), .DONE(DONE), .TA(TA), .TW(TW), .DWL(DWL), .PRDONE(PRDONE),
    .PDONE(PDONE), .Q(Q)
  );

  always #2.5 CLK = ~CLK;

  // --------------------------------------------------------------------------
  //  Every flop and latch unknown
  // --------------------------------------------------------------------------

  // A kit flop goes unknown on any change of its timing-check notifier
  // unless its reset holds it. A kit latch keeps its state, open or closed,
  // and is unknown only from the start of the run.
  task automatic unknown_state;
`include "unknown_state.svh"
  endtask

  // --------------------------------------------------------------------------
  //  Sequence
  // --------------------------------------------------------------------------

  localparam int OUTPUTS = 26;

  initial begin
    logic [OUTPUTS-1:0] outputs;
    string names [OUTPUTS];
    int unknown;

    names = '{"RD", "WR", "ASSIST", "PRE", "TMQ", "RDY", "AQ0", "AQ1", "AQ2", "AQ3",
              "DQ0", "DQ1", "DQ2", "DQ3", "DQ4", "DQ5", "DQ6", "DQ7",
              "DQ8", "DQ9", "DQ10", "DQ11", "DQ12", "DQ13", "DQ14", "DQ15"};

    // Retention with CLK running, state scrambled at both CLK levels
    #3.7 unknown_state();
    #2.5 unknown_state();
    #7.5 unknown_state();
    #2.5 unknown_state();

    // Wake, then the two synchroniser edges and margin
    RET = 1'b0;
    wait (VGOOD === 1'b1);
    repeat (4) @(posedge CLK);
    #1.0;

    outputs = {DQ[15:0], AQ[3:0], RDY, TMQ, PRE, ASSIST, WR, RD};
    unknown = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("unknown output %s = %b", names[i], outputs[i]);
      end

    $display("state_elements = %0d", `STATE_COUNT);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
