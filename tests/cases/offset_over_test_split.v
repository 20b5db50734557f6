// ============================================================================
//  offset_over_test_split.v - amplifier offset between the two splits
// ============================================================================

// 130 mV lies under the normal split of the model's default block figures
// (169 mV) and over its test-mode split (106 mV), so every test-mode read
// and no other access must fail.
module offset_over_test_split;
  defparam sequencer_bench.core.OFFSET = 0.130;
endmodule
