// ============================================================================
//  silent_bench.v - bench that ends without a summary
// ============================================================================

module silent_bench;
  initial begin
    $display("reads = 12");
    $finish;
  end
endmodule
