// ============================================================================
//  passim_sequencer.sv - self-timed read/write sequencer
// ============================================================================

module passim_sequencer (
  input  logic CLK,
  input  logic A0, A1, A2, A3,
  input  logic D0, D1, D2, D3, D4, D5, D6, D7,
  input  logic D8, D9, D10, D11, D12, D13, D14, D15,
  input  logic RE,
  input  logic WE,
  input  logic TM,
  input  logic VGOOD,
  input  logic DONE,
  input  logic TA,
  input  logic TW,
  input  logic DWL,
  input  logic PRDONE,
  input  logic PDONE,
  output logic RD,
  output logic WR,
  output logic ASSIST,
  output logic PRE,
  output logic TMQ,
  output logic AQ0, AQ1, AQ2, AQ3,
  output logic DQ0, DQ1, DQ2, DQ3, DQ4, DQ5, DQ6, DQ7,
  output logic DQ8, DQ9, DQ10, DQ11, DQ12, DQ13, DQ14, DQ15,
  output logic RDY
);

  // --------------------------------------------------------------------------
  //  Reset synchroniser
  // --------------------------------------------------------------------------

  logic sync_first, sync_second;

  always_ff @(posedge CLK or negedge VGOOD)
    if (!VGOOD) sync_first <= 1'b0;
    else        sync_first <= 1'b1;

  always_ff @(posedge CLK or negedge VGOOD)
    if (!VGOOD) sync_second <= 1'b0;
    else        sync_second <= sync_first;

  logic reset_n;
  assign reset_n = sync_second;

  // --------------------------------------------------------------------------
  //  Access clock
  // --------------------------------------------------------------------------

  // Every flop that an access edge loads hangs on one gated clock, so an
  // edge is taken by all of them or by none. The kit clock gate latches its
  // enable while CLK is low, which resolves an edge at the rise of RDY once,
  // for every flop. Edges while busy, and idle edges, clock nothing. The
  // enable is taken ahead of the RDY buffer, so it is settled when RDY rises.
  logic busy, read_ended, write_ended, ready, busy_reset_n;
  logic take, taken, access_clock_raw, access_clock;

  assign take = ready & ~taken & (RE | WE);

  sg13g2_lgcp_1 access_gate   (.GCLK(access_clock_raw), .CLK(CLK), .GATE(take));
  sg13g2_buf_8  access_buffer (.X(access_clock), .A(access_clock_raw));

  // A second edge soon after the access edge (a short CLK high) would find the
  // gate still enabled, because busy sets behind the clock buffer. This flop
  // sits ahead of the buffer and closes the gate sooner. A latch would set
  // again if the access ended while CLK was still high.
  always_ff @(posedge access_clock_raw or negedge busy_reset_n)
    if (!busy_reset_n) taken <= 1'b0;
    else               taken <= 1'b1;

  // --------------------------------------------------------------------------
  //  Input registers
  // --------------------------------------------------------------------------

  logic [3:0]  address_q;
  logic [15:0] data_q;
  logic        write_q;

  always_ff @(posedge access_clock or negedge reset_n)
    if (!reset_n) begin
      address_q <= '0;
      data_q    <= '0;
      write_q   <= 1'b0;
      TMQ       <= 1'b0;
    end else begin
      address_q <= {A3, A2, A1, A0};
      data_q    <= {D15, D14, D13, D12, D11, D10, D9, D8,
                    D7, D6, D5, D4, D3, D2, D1, D0};
      write_q   <= WE;
      TMQ       <= TM & ~WE;
    end

  assign {AQ3, AQ2, AQ1, AQ0} = address_q;
  assign {DQ15, DQ14, DQ13, DQ12, DQ11, DQ10, DQ9, DQ8,
          DQ7, DQ6, DQ5, DQ4, DQ3, DQ2, DQ1, DQ0} = data_q;

  // --------------------------------------------------------------------------
  //  Access flag
  // --------------------------------------------------------------------------

  // An end flag clears busy at once, and busy clears the end flag, which ends
  // the reset pulse on busy by itself. This runs while the bitlines and the
  // replica bitline are still being restored, and RDY waits for the restore.
  logic finish;

  assign finish       = read_ended | write_ended;
  assign busy_reset_n = reset_n & ~finish;

  always_ff @(posedge access_clock or negedge busy_reset_n)
    if (!busy_reset_n) busy <= 1'b0;
    else               busy <= 1'b1;

  // --------------------------------------------------------------------------
  //  End flags
  // --------------------------------------------------------------------------

  always_ff @(posedge DONE or negedge busy)
    if (!busy) read_ended <= 1'b0;
    else       read_ended <= ~write_q;

  // Clocked by the fall of the dummy word line
  logic dwl_low;
  assign dwl_low = ~DWL;

  always_ff @(posedge dwl_low or negedge busy)
    if (!busy) write_ended <= 1'b0;
    else       write_ended <= write_q;

  // --------------------------------------------------------------------------
  //  Read and write strobes
  // --------------------------------------------------------------------------

  // Each strobe is a flop of its own, set on the access edge and cleared
  // through its reset. DONE clears the read strobe directly.
  logic read_reset_n, write_reset_n, assist_reset_n;
  logic read_strobe, write_strobe;

  assign read_reset_n   = reset_n & ~DONE;
  assign write_reset_n  = reset_n & ~TW;
  assign assist_reset_n = reset_n & ~TA;

  always_ff @(posedge access_clock or negedge read_reset_n)
    if (!read_reset_n) read_strobe <= 1'b0;
    else               read_strobe <= RE & ~WE;

  always_ff @(posedge access_clock or negedge write_reset_n)
    if (!write_reset_n) write_strobe <= 1'b0;
    else                write_strobe <= WE;

  // A flop that powers up set on a slow VDDP ramp clears only once VDDP is
  // well up, later than the word-line driver follows VDDP. VGOOD, on the
  // always-on supply, holds RD and WR low in the gate itself until then.
  sg13g2_and2_2 read_gate  (.X(RD), .A(read_strobe),  .B(VGOOD));
  sg13g2_and2_2 write_gate (.X(WR), .A(write_strobe), .B(VGOOD));

  always_ff @(posedge access_clock or negedge assist_reset_n)
    if (!assist_reset_n) ASSIST <= 1'b0;
    else                 ASSIST <= WE;

  // --------------------------------------------------------------------------
  //  Precharge and ready
  // --------------------------------------------------------------------------

  // Precharge returns with DONE at the end of a read, while RL is still
  // falling: the read port never disturbs a cell, so the overlap costs only
  // current. After a write it waits for the dummy word line to fall.
  assign PRE = ~busy | DONE | read_ended | write_ended;

  // RDY rises once the restore after the last access has ended (the short
  // timer and the fall of DONE after a read, the full timer after a write)
  // and every reset of the access flops has been released: busy's with the
  // end flags, RD's with DONE, WR's and ASSIST's long before.
  logic restored;

  assign restored = write_q ? PDONE : PRDONE;
  assign ready    = reset_n & ~busy & ~read_ended & ~write_ended & ~DONE & restored;

  sg13g2_buf_2 ready_buffer (.X(RDY), .A(ready));

endmodule
