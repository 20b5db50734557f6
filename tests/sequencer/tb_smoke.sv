// ============================================================================
//  tb_smoke.sv - Icarus smoke testbench of the sequencer RTL
// ============================================================================

`timescale 1ns/1ps

module tb_smoke;

  // --------------------------------------------------------------------------
  //  Stimulus and environment
  // --------------------------------------------------------------------------

  logic       CLK = 1'b0;
  logic [3:0] address = 4'h0;
  logic [15:0] data = 16'h0000;
  logic       RE = 1'b0, WE = 1'b0, TM = 1'b0, VGOOD = 1'b0;
  logic       DONE = 1'b0;
  real        done_delay = 0.8;
  real        clock_half = 5.0;

  wire RD, WR, ASSIST, PRE, TMQ, RDY;
  wire AQ0, AQ1, AQ2, AQ3;
  wire [15:0] dq;
  wire TA, TW, DWL, PRDONE, PDONE;

  // Timer taps reset at once when WR or PRE falls, like the write timer.
  wire wr_late_assist, wr_late_write, pre_late_read, pre_late;
  assign #(0.5, 0.0) wr_late_assist = WR;
  assign #(0.8, 0.0) wr_late_write  = WR;
  assign #(0.4, 0.0) pre_late_read  = PRE;
  assign #(1.0, 0.0) pre_late       = PRE;
  assign TA    = WR & wr_late_assist;
  assign TW    = WR & wr_late_write;
  assign #0.3 DWL = WR;
  assign PRDONE = PRE & pre_late_read;
  assign PDONE  = PRE & pre_late;

  // Dummy sense amplifier: DONE follows RD, falls once precharge returns.
  always @(posedge RD) begin
    #(done_delay) DONE = 1'b1;
  end
  always @(posedge PRE) if (DONE) #0.2 DONE = 1'b0;

  always #(clock_half) CLK = ~CLK;

  passim_sequencer dut (
    .CLK(CLK), .A0(address[0]), .A1(address[1]), .A2(address[2]), .A3(address[3]),
    .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
    .D4(data[4]), .D5(data[5]), .D6(data[6]), .D7(data[7]),
    .D8(data[8]), .D9(data[9]), .D10(data[10]), .D11(data[11]),
    .D12(data[12]), .D13(data[13]), .D14(data[14]), .D15(data[15]),
    .RE(RE), .WE(WE), .TM(TM), .VGOOD(VGOOD), .DONE(DONE),
    .TA(TA), .TW(TW), .DWL(DWL), .PRDONE(PRDONE), .PDONE(PDONE),
    .RD(RD), .WR(WR), .ASSIST(ASSIST), .PRE(PRE), .TMQ(TMQ),
    .AQ0(AQ0), .AQ1(AQ1), .AQ2(AQ2), .AQ3(AQ3),
    .DQ0(dq[0]), .DQ1(dq[1]), .DQ2(dq[2]), .DQ3(dq[3]),
    .DQ4(dq[4]), .DQ5(dq[5]), .DQ6(dq[6]), .DQ7(dq[7]),
    .DQ8(dq[8]), .DQ9(dq[9]), .DQ10(dq[10]), .DQ11(dq[11]),
    .DQ12(dq[12]), .DQ13(dq[13]), .DQ14(dq[14]), .DQ15(dq[15]),
    .RDY(RDY)
  );

  wire [3:0] aq = {AQ3, AQ2, AQ1, AQ0};

  // --------------------------------------------------------------------------
  //  Checking
  // --------------------------------------------------------------------------

  integer passed = 0, failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Hazard monitors, counted as one check each at the end
  integer overlap_errors = 0, early_ready = 0, late_precharge = 0, open_read = 0;
  integer read_pulses = 0, write_pulses = 0, assist_pulses = 0;
  realtime pre_rise = 0.0;

  // Precharge may return with RD still high once DONE has risen (the read
  // port cannot disturb a cell), never with the write path open.
  always @(posedge PRE) begin
    pre_rise = $realtime;
    if (DWL === 1'b1 || WR === 1'b1 || (RD === 1'b1 && DONE !== 1'b1)) begin
      late_precharge++;
      $display("PRE rose at %0.3f ns with RD=%b WR=%b DWL=%b DONE=%b", $realtime, RD, WR, DWL, DONE);
    end
  end
  bit last_write = 1'b0;
  always @(posedge WR) last_write = 1'b1;
  always @(posedge RD) last_write = 1'b0;
  always @(posedge RDY) if (VGOOD && (last_write ? PDONE : PRDONE) !== 1'b1) early_ready++;
  always @(posedge RD) #0.01 if (VGOOD && (PRE !== 1'b0 || RDY !== 1'b0)) begin
    open_read++;
    $display("RD rose at %0.3f ns with PRE=%b RDY=%b busy=%b", $realtime, PRE, RDY, dut.busy);
  end
  always @(posedge RD) read_pulses++;
  always @(posedge WR) write_pulses++;
  always @(posedge ASSIST) assist_pulses++;
  always @(RD or WR) if (RD === 1'b1 && WR === 1'b1) overlap_errors++;

  task automatic wait_ready;
    integer count;
    count = 0;
    while (RDY !== 1'b1 && count < 100) begin
      #1;
      count++;
    end
    check(RDY === 1'b1, "RDY returns after the access");
  endtask

  // Drive inputs half a cycle ahead of the rising edge
  task automatic request(input bit read, input bit write, input logic [3:0] a,
                         input logic [15:0] d, input bit test);
    @(negedge CLK);
    RE = read; WE = write; address = a; data = d; TM = test;
    @(posedge CLK);
    #0.01;
  endtask

  task automatic idle_inputs;
    @(negedge CLK);
    RE = 1'b0; WE = 1'b0;
  endtask

  function automatic bit outputs_known();
    // A reduction XOR is unknown when any bit is; $isunknown on this
    // concatenation gave wrong answers in Icarus 13.
    return (^{RD, WR, ASSIST, PRE, TMQ, aq, dq, RDY}) !== 1'bx;
  endfunction

  // --------------------------------------------------------------------------
  //  Sequence
  // --------------------------------------------------------------------------

  initial begin
    integer reads_before, writes_before, assists_before;

    // Reset, every flop forced unknown while VGOOD is low
    #22;
`ifndef GATE_LEVEL
    force dut.sync_first  = 1'bx;
    force dut.sync_second = 1'bx;
    force dut.busy        = 1'bx;
    force dut.address_q   = 4'bx;
    force dut.data_q      = 16'bx;
    force dut.write_q     = 1'bx;
    force dut.TMQ         = 1'bx;
    force dut.read_ended  = 1'bx;
    force dut.write_ended = 1'bx;
    force dut.RD          = 1'bx;
    force dut.WR          = 1'bx;
    force dut.ASSIST      = 1'bx;
    #3;
    release dut.sync_first;  release dut.sync_second; release dut.busy;
    release dut.address_q;   release dut.data_q;      release dut.write_q;
    release dut.TMQ;         release dut.read_ended;  release dut.write_ended;
    release dut.RD;          release dut.WR;          release dut.ASSIST;
`endif
    #20;
    check(outputs_known(), "outputs known while reset is held");
    check(RDY === 1'b0 && PRE === 1'b1 && RD === 1'b0 && WR === 1'b0 && ASSIST === 1'b0,
          "reset state RDY=0 PRE=1 RD=WR=ASSIST=0");

    // Release through two flops on CLK
    @(negedge CLK); VGOOD = 1'b1;
    @(posedge CLK); #0.01;
    check(RDY === 1'b0, "RDY still low after the first edge");
    @(posedge CLK); #0.01;
    check(RDY === 1'b1, "RDY high after the second edge");
    check(outputs_known(), "outputs known after release");

    // Read of word 5 in normal mode
    request(1, 0, 4'h5, 16'h0000, 0);
    check(RDY === 1'b0 && PRE === 1'b0 && RD === 1'b1 && WR === 1'b0, "read starts");
    check(aq === 4'h5 && TMQ === 1'b0, "read address and TMQ registered");
    idle_inputs();
    wait_ready();
    check(RD === 1'b0 && PRE === 1'b1, "read ended by DONE, precharge back");

    // Write of word 10 with RE and WE both high: WE wins
    reads_before = read_pulses;
    request(1, 1, 4'hA, 16'hA5C3, 0);
    check(WR === 1'b1 && ASSIST === 1'b1 && RD === 1'b0 && PRE === 1'b0, "write wins over read");
    check(aq === 4'hA && dq === 16'hA5C3, "write address and data registered");
    #0.6;
    check(ASSIST === 1'b0 && WR === 1'b1, "TA ends ASSIST before WR");
    #0.3;
    check(WR === 1'b0, "TW ends WR");
    idle_inputs();
    wait_ready();
    check(read_pulses == reads_before, "no RD pulse during the write");

    // Slow read with edges during the access, inputs changed on each
    done_delay = 25.0;
    reads_before = read_pulses;
    writes_before = write_pulses;
    assists_before = assist_pulses;
    request(1, 0, 4'h3, 16'h1234, 1);
    check(TMQ === 1'b1 && aq === 4'h3, "TM registered with the read");
    @(negedge CLK); RE = 1'b0; WE = 1'b1; address = 4'hC; data = 16'hFFFF; TM = 1'b0;
    @(posedge CLK); #0.01;
    check(aq === 4'h3 && dq === 16'h1234 && TMQ === 1'b1, "inputs held on an edge during the read");
    check(RD === 1'b1 && WR === 1'b0 && RDY === 1'b0, "edge during the read ignored");
    @(negedge CLK); WE = 1'b0; RE = 1'b1; address = 4'h9;
    @(posedge CLK); #0.01;
    check(aq === 4'h3 && RD === 1'b1, "second edge during the read ignored");
    idle_inputs();
    wait_ready();
    check(read_pulses == reads_before + 1 && write_pulses == writes_before &&
          assist_pulses == assists_before, "one RD pulse, no WR or ASSIST pulse");
    done_delay = 0.8;

    // Write with a changed address on an edge during the access
    clock_half = 0.4;
    @(posedge CLK);
    reads_before = read_pulses;
    writes_before = write_pulses;
    request(0, 1, 4'h6, 16'h00FF, 0);
    @(negedge CLK); address = 4'h1; data = 16'hFF00;
    @(posedge CLK); #0.01;
    check(aq === 4'h6 && dq === 16'h00FF, "address held on an edge during the write");
    idle_inputs();
    wait_ready();
    check(write_pulses == writes_before + 1 && read_pulses == reads_before,
          "one WR pulse for the fast-clocked write");
    clock_half = 5.0;
    @(posedge CLK);

    // No access without a request
    @(posedge CLK); #0.01;
    check(RDY === 1'b1 && PRE === 1'b1, "idle without a request");

    // Back-to-back reads
    request(1, 0, 4'hF, 16'h0000, 0);
    wait_ready();
    request(1, 0, 4'h0, 16'h0000, 0);
    check(aq === 4'h0 && RD === 1'b1, "back-to-back read starts");
    idle_inputs();
    wait_ready();

    // Retention entry resets the sequencer
    @(negedge CLK); VGOOD = 1'b0;
    #0.01;
    check(RDY === 1'b0 && PRE === 1'b1 && outputs_known(), "VGOOD low resets");

    check(overlap_errors == 0, "RD and WR never high together");
    check(early_ready == 0, "RDY never rises before the restore timer of the last access");
    check(open_read == 0, "RD never rises with precharge on or RDY high");
    check(late_precharge == 0, "PRE never returns with RD, WR or DWL high");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
