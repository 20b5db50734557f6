// ============================================================================
//  garbled_sequencer.sv - sequencer source cut off mid-statement
// ============================================================================

module passim_sequencer (
  input  logic CLK,
  output logic RDY
);
  assign RDY = CLK &
