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
  //  Access flag and input registers
  // --------------------------------------------------------------------------

  // The access ends when the bitlines are restored (PDONE) after an end
  // phase flag is set. The flags are set only by DONE or by the fall of DWL,
  // both long after PRE fell, so a PDONE still high just after the access
  // edge can never end the access. A read also waits for DONE to fall, so
  // the next read always sees a fresh DONE edge. Clearing busy clears the
  // flags, so the reset pulse on busy ends by itself.
  logic busy, read_ended, write_ended, finish, busy_reset_n;

  assign finish       = PDONE & ((read_ended & ~DONE) | write_ended);
  assign busy_reset_n = reset_n & ~finish;

  always_ff @(posedge CLK or negedge busy_reset_n)
    if (!busy_reset_n) busy <= 1'b0;
    else               busy <= busy | RE | WE;

  // Three copies of busy hold the input registers, each loaded by seven or
  // eight multiplexers. One flop driving all 22 rose in 1.5 ns at sf, so an
  // edge 1 ns into a write loaded a new address. keep stops synthesis from
  // merging the copies.
  (* keep *) logic [2:0] hold;

  always_ff @(posedge CLK or negedge busy_reset_n)
    if (!busy_reset_n) hold <= '0;
    else               hold <= hold | {3{RE | WE}};

  logic [3:0]  address_q;
  logic [15:0] data_q;
  logic        write_q;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      address_q <= '0;
      write_q   <= 1'b0;
      TMQ       <= 1'b0;
    end else if (!hold[0]) begin
      address_q <= {A3, A2, A1, A0};
      write_q   <= WE;
      TMQ       <= TM;
    end

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n)      data_q[7:0] <= '0;
    else if (!hold[1]) data_q[7:0] <= {D7, D6, D5, D4, D3, D2, D1, D0};

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n)      data_q[15:8] <= '0;
    else if (!hold[2]) data_q[15:8] <= {D15, D14, D13, D12, D11, D10, D9, D8};

  assign {AQ3, AQ2, AQ1, AQ0} = address_q;
  assign {DQ15, DQ14, DQ13, DQ12, DQ11, DQ10, DQ9, DQ8,
          DQ7, DQ6, DQ5, DQ4, DQ3, DQ2, DQ1, DQ0} = data_q;

  // --------------------------------------------------------------------------
  //  End phase flags
  // --------------------------------------------------------------------------

  always_ff @(posedge DONE or negedge busy)
    if (!busy) read_ended <= 1'b0;
    else       read_ended <= ~write_q;

  // Clocked by the fall of the dummy word line.
  logic dwl_low;
  assign dwl_low = ~DWL;

  always_ff @(posedge dwl_low or negedge busy)
    if (!busy) write_ended <= 1'b0;
    else       write_ended <= write_q;

  // --------------------------------------------------------------------------
  //  Read and write strobes
  // --------------------------------------------------------------------------

  // Each strobe is a flop of its own, set on the access edge and cleared
  // through its reset, so no gate sits between a flop and RD, WR or ASSIST
  // and a change of type between two accesses cannot glitch them.
  logic read_reset_n, write_reset_n, assist_reset_n;

  assign read_reset_n   = reset_n & ~read_ended;
  assign write_reset_n  = reset_n & ~TW;
  assign assist_reset_n = reset_n & ~TA;

  always_ff @(posedge CLK or negedge read_reset_n)
    if (!read_reset_n) RD <= 1'b0;
    else if (!busy)    RD <= RE & ~WE;

  always_ff @(posedge CLK or negedge write_reset_n)
    if (!write_reset_n) WR <= 1'b0;
    else if (!busy)     WR <= WE;

  always_ff @(posedge CLK or negedge assist_reset_n)
    if (!assist_reset_n) ASSIST <= 1'b0;
    else if (!busy)      ASSIST <= WE;

  // --------------------------------------------------------------------------
  //  Precharge and ready
  // --------------------------------------------------------------------------

  // At the end of a read, PRE waits for RD to fall so that the selected row
  // never meets a precharge device that is already on.
  assign PRE = ~busy | (read_ended & ~RD) | write_ended;
  assign RDY = reset_n & ~busy;

endmodule
