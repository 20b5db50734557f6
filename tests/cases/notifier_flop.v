// ============================================================================
//  notifier_flop.v - kit flop without reset, loaded and then scrambled
// ============================================================================

`timescale 1ns/10ps

module notifier_flop;
  reg  clk = 1'b0;
  wire q, q_n;

  sg13g2_dfrbp_1 held (.Q(q), .Q_N(q_n), .CLK(clk), .D(1'b1), .RESET_B(1'b1));

  initial begin
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    #1 $display("loaded = %b", q);
    held.notifier = (held.notifier === 1'b0);
    #1 $display("scrambled = %b", q);
    $finish;
  end
endmodule
