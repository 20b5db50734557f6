// ============================================================================
//  sequencer_bench.sv - self-checking sequencer bench around the core model
// ============================================================================

`timescale 1ns/1ps

module sequencer_bench;

  // --------------------------------------------------------------------------
  //  Pins and core
  // --------------------------------------------------------------------------

  logic        CLK = 1'b0, RE = 1'b0, WE = 1'b0, TM = 1'b0, RET = 1'b1;
  logic [3:0]  A = 4'h0;
  logic [15:0] D = 16'h0000;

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

  // --------------------------------------------------------------------------
  //  Failures
  // --------------------------------------------------------------------------

  localparam real SETTLE = 0.02;

  int failures = 0;
  int printed  = 40;

  task automatic fail(input string what);
    failures++;
    if (failures <= printed) $display("FAIL %0.3f ns: %s", $realtime, what);
    if (failures == printed) $display("FAIL later failures counted, not printed");
  endtask

  function automatic bit unknown16(input logic [15:0] value);
    return ^value === 1'bx;
  endfunction

  // --------------------------------------------------------------------------
  //  Reference memory and counts
  // --------------------------------------------------------------------------

  logic [15:0] reference [0:15];
  int reads = 0, test_reads = 0, writes = 0, read_checks = 0;
  int edges = 0, edges_reset = 0, edges_busy = 0, edges_racing = 0, races_taken = 0, idle_edges = 0;
  int retentions = 0, retention_checks = 0;

  initial for (int row = 0; row < 16; row++) reference[row] = 16'hxxxx;

  // --------------------------------------------------------------------------
  //  Edge monitor
  // --------------------------------------------------------------------------

  // Every CLK edge is judged from the ports. An edge that starts an access
  // loads every register at once, and one that does not leaves all of them.
  int      strobes = 0;
  realtime ready_change = 0.0;
  bit      access_open = 1'b0, open_is_read = 1'b0;
  logic [3:0] open_address;

  always @(posedge RD or posedge WR) strobes++;
  always @(RDY) ready_change = $realtime;

  always @(posedge CLK) begin : edge_monitor
    logic [3:0]  a_in, aq_before;
    logic [15:0] d_in, dq_before;
    logic        re_in, we_in, tm_in, tmq_before, ready_before, ready_settled;
    int          strobes_before;
    bit          started;

    a_in = A; d_in = D; re_in = RE; we_in = WE; tm_in = TM;
    aq_before = AQ; dq_before = DQ; tmq_before = TMQ;
    ready_before  = RDY;
    ready_settled = (ready_change < $realtime);
    strobes_before = strobes;
    edges++;

    #(SETTLE);
    started = (strobes != strobes_before);

    if (VGOOD !== 1'b1) edges_reset++;
    else if (!ready_settled) edges_racing++;
    else if (ready_before !== 1'b1) edges_busy++;
    else if (!(re_in || we_in)) idle_edges++;

    // Taken: all registers loaded and the right strobe up, precharge off
    if (started) begin
      if (ready_settled && ready_before !== 1'b1)
        fail("edge taken while RDY was low");
      if (AQ !== a_in || DQ !== d_in || TMQ !== (tm_in & ~we_in))
        fail($sformatf("edge taken but registers not all loaded: AQ=%h DQ=%h TMQ=%b", AQ, DQ, TMQ));
      if (we_in ? (WR !== 1'b1 || ASSIST !== 1'b1 || RD !== 1'b0)
                : (RD !== 1'b1 || WR !== 1'b0 || ASSIST !== 1'b0))
        fail($sformatf("wrong strobes after the edge: WE=%b RD=%b WR=%b ASSIST=%b",
                       we_in, RD, WR, ASSIST));
      if (PRE !== 1'b0) fail("precharge still on after the access edge");
      if (RDY !== 1'b0) fail("RDY still high after the access edge");
      if (!ready_settled) races_taken++;

      if (we_in) begin
        writes++;
        reference[a_in] = d_in;
        access_open  = 1'b1;
        open_is_read = 1'b0;
      end else begin
        if (tm_in) test_reads++; else reads++;
        access_open  = 1'b1;
        open_is_read = 1'b1;
        open_address = a_in;
      end

    // Ignored: nothing loaded
    end else begin
      if (ready_settled && ready_before === 1'b1 && (re_in || we_in) && VGOOD === 1'b1)
        fail("edge with RDY high and a request was not taken");
      if (AQ !== aq_before || DQ !== dq_before || TMQ !== tmq_before)
        fail("edge not taken but registers moved");
    end
  end

  // --------------------------------------------------------------------------
  //  Read check
  // --------------------------------------------------------------------------

  always @(posedge RDY) begin
    if (access_open && open_is_read) begin
      read_checks++;
      if (unknown16(reference[open_address]))
        fail($sformatf("read of word %0d that was never written", open_address));
      else if (Q !== reference[open_address])
        fail($sformatf("read of word %0d gave %h, expected %h", open_address, Q,
                       reference[open_address]));
    end
    access_open = 1'b0;
  end

  // --------------------------------------------------------------------------
  //  Handshake monitors
  // --------------------------------------------------------------------------

  int edges_since_good = 0;

  always @(posedge CLK) if (VGOOD === 1'b1) edges_since_good++;
  always @(negedge VGOOD) edges_since_good = 0;

  always @(RD or WR)
    if (RD === 1'b1 && WR === 1'b1) fail("RD and WR high together");

  always @(posedge RDY) begin
    if (RET !== 1'b0 || VGOOD !== 1'b1) fail("RDY rose in retention");
    else if (edges_since_good < 2) fail("RDY rose before the sequencer left reset");
    if (RD !== 1'b0 || WR !== 1'b0 || PRE !== 1'b1 || DONE !== 1'b0)
      fail($sformatf("RDY rose with RD=%b WR=%b PRE=%b DONE=%b", RD, WR, PRE, DONE));
  end

  // Outputs stay known once the sequencer is out of reset
  always @(negedge CLK)
    if (VGOOD === 1'b1 && edges_since_good >= 2 &&
        ^{RD, WR, ASSIST, PRE, TMQ, AQ, DQ, RDY} === 1'bx)
      fail("sequencer output unknown after reset");

  // --------------------------------------------------------------------------
  //  Stimulus
  // --------------------------------------------------------------------------

  int   seed = 1;
  int   accesses = 4000;
  real  timeout = 100.0;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  task automatic clock_pulse(input real high, input real low);
    CLK = 1'b1;
    #(high);
    CLK = 1'b0;
    #(low);
  endtask

  task automatic set_inputs(input bit read, input bit write, input logic [3:0] address,
                            input logic [15:0] data, input bit test);
    RE = read; WE = write; A = address; D = data; TM = test;
  endtask

  task automatic wait_ready;
    real waited;
    waited = 0.0;
    while (RDY !== 1'b1 && waited < timeout) begin
      #0.05;
      waited += 0.05;
    end
    if (RDY !== 1'b1) fail("RDY did not return");
  endtask

  task automatic wait_rise;
    fork
      @(posedge RDY);
      #(timeout);
    join_any
    disable fork;
  endtask

  // One request, held until an edge takes it. Edges during the access carry
  // random inputs and must be ignored.
  task automatic request(input bit read, input bit write, input logic [3:0] address,
                         input logic [15:0] data, input bit test, input int mode);
    int strobes_at_start, attempts;

    strobes_at_start = strobes;
    attempts = 0;
    if (mode == 0) wait_ready();
    while (strobes == strobes_at_start && attempts < 4) begin
      set_inputs(read, write, address, data, test);
      case (mode)
        // Edge at the rise of RDY, or just after it, with the request set
        // up while busy
        1: if (RDY !== 1'b1) wait_rise(); else #(uniform(0.1, 1.0));
        2: begin
          if (RDY !== 1'b1) wait_rise();
          #(uniform(0.001, 0.05));
        end
        default: #(uniform(0.1, 3.0));
      endcase
      CLK = 1'b1;
      #(uniform(0.2, 5.0));
      CLK = 1'b0;
      #(uniform(0.2, 2.0));
      attempts++;
      if (strobes == strobes_at_start) wait_ready();
    end
    if (strobes == strobes_at_start) fail("request never taken");

    // Stray edges while busy
    repeat (pick(4)) begin
      if (RDY === 1'b1) break;
      set_inputs(pick(2), pick(2), pick(16), $random(seed), pick(2));
      #(uniform(0.05, 0.6));
      if (RDY === 1'b1) break;
      clock_pulse(uniform(0.1, 1.0), uniform(0.1, 1.0));
    end
    set_inputs(0, 0, pick(16), $random(seed), pick(2));
  endtask

  // Retention with CLK and requests running, then a read-back of every word
  task automatic retention(input real hold);
    real elapsed;
    int  edges_after;

    wait_ready();
    #(uniform(0.1, 2.0));
    RET = 1'b1;
    retentions++;
    #(SETTLE);
    if (VGOOD !== 1'b0 || RDY !== 1'b0) fail("RET did not clear VGOOD and RDY");

    elapsed = 0.0;
    while (elapsed < hold) begin
      set_inputs(pick(2), pick(2), pick(16), $random(seed), 0);
      clock_pulse(2.5, 2.5);
      elapsed += 5.0;
      if (RDY !== 1'b0) fail("RDY high in retention");
    end

    // Wake with CLK running, VGOOD at a random phase of CLK. A VGOOD edge on
    // a CLK edge is a race that the RTL and the netlist resolve differently,
    // so the count of edges below would not hold.
    RET = 1'b0;
    set_inputs(0, 0, 4'h0, 16'h0000, 0);
    #(uniform(0.1, 4.8));
    while (VGOOD !== 1'b1 && elapsed < hold + 200.0) begin
      clock_pulse(2.5, 2.5);
      elapsed += 5.0;
      if (RDY !== 1'b0) fail("RDY high before VGOOD");
    end
    edges_after = 0;
    while (edges_after < 2) begin
      if (RDY !== 1'b0) fail("RDY high before the second edge after VGOOD");
      clock_pulse(2.5, 2.5);
      edges_after++;
    end
    if (RDY !== 1'b1) fail("RDY not high after the reset synchroniser");

    for (int row = 0; row < 16; row++) begin
      retention_checks++;
      request(1, 0, row, 16'h0000, 0, 0);
    end
  endtask

  // --------------------------------------------------------------------------
  //  Sequence
  // --------------------------------------------------------------------------

  initial begin
    int choice;

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("accesses=%d", accesses));
    void'($value$plusargs("printed=%d", printed));

    // Power-up in retention, then wake
    #5.7;
    RET = 1'b0;
    repeat (12) begin
      if (RDY !== 1'b0 && VGOOD !== 1'b1) fail("RDY high before VGOOD at power-up");
      clock_pulse(2.5, 2.5);
    end
    wait_ready();

    // Directed: every word written, read, read in test mode
    for (int row = 0; row < 16; row++)
      request(0, 1, row, {row[3:0], ~row[3:0], row[3:0], ~row[3:0]} ^ 16'h5A5A, 0, 0);
    for (int row = 0; row < 16; row++) request(1, 0, row, 16'h0000, 0, 0);
    for (int row = 0; row < 16; row++) request(1, 0, row, 16'h0000, 1, 0);

    // Directed: RE and WE both high, WE wins
    request(1, 1, 4'h3, 16'hFFFF, 0, 0);
    request(1, 0, 4'h3, 16'h0000, 0, 0);

    // Directed: back-to-back and at the rise of RDY
    for (int row = 0; row < 16; row++) begin
      request(0, 1, row, 16'h0001 << row, 0, 2);
      request(1, 0, row, 16'h0000, row[0], 1);
      request(1, 0, 15 - row, 16'h0000, 1, 2);
    end

    // Directed: retention
    retention(60.0);

    // Random accesses
    repeat (accesses) begin
      choice = pick(100);
      if (choice < 2) retention(uniform(10.0, 80.0));
      else if (choice < 5) begin
        wait_ready();
        set_inputs(0, 0, pick(16), $random(seed), pick(2));
        #(uniform(0.1, 2.0));
        clock_pulse(uniform(0.2, 3.0), uniform(0.2, 2.0));
      end
      else if (choice < 42) request(0, 1, pick(16), $random(seed), pick(2), pick(3));
      else request(1, 0, pick(16), 16'h0000, choice < 62, pick(3));
    end

    wait_ready();
    #10;
    $display("reads = %0d", reads);
    $display("test_reads = %0d", test_reads);
    $display("writes = %0d", writes);
    $display("read_checks = %0d", read_checks);
    $display("edges = %0d", edges);
    $display("edges_reset = %0d", edges_reset);
    $display("edges_busy = %0d", edges_busy);
    $display("edges_racing = %0d", edges_racing);
    $display("races_taken = %0d", races_taken);
    $display("idle_edges = %0d", idle_edges);
    $display("retentions = %0d", retentions);
    $display("retention_checks = %0d", retention_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
