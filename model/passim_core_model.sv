// ============================================================================
//  passim_core_model.sv - behavioural analog core at the sequencer ports
// ============================================================================

`timescale 1ns/1ps

module passim_core_model #(
  // Row lines
  parameter real T_DECODE          = 0.40,   // ns, RD or WR to the selected RL or WL
  parameter real T_RELEASE_BL      = 0.15,   // ns, PRE falling to the column precharge off
  parameter real T_RELEASE_RBL     = 0.05,   // ns, PRE falling to the replica precharge off

  // Sense path
  parameter real T_DONE            = 0.25,   // ns, SE to DONE through the dummy amplifier
  parameter real T_RBL_RESTORE     = 0.45,   // ns, PRE high and replica RL low to DONE falling
  parameter real OFFSET            = 0.035,  // V, six sigma of the measured amplifier offset

  // Bitline restore, needed before the next RL
  parameter real T_RESTORE_READ    = 0.35,   // ns, partial swing
  parameter real T_RESTORE_WRITE   = 0.90,   // ns, full swing

  // Timers
  parameter real T_PRDONE          = 0.60,   // ns, PRE high to PRDONE
  parameter real T_PDONE           = 1.20,   // ns, PRE high to PDONE
  parameter real T_TA              = 0.80,   // ns, WR to TA
  parameter real T_TW              = 1.20,   // ns, WR to TW
  parameter real T_FLIP            = 0.30,   // ns, least WL pulse that writes a cell

  // Sleep block
  parameter real T_WAKE            = 20.0    // ns, RET falling to VGOOD
) (
  input  logic        RET,
  input  logic        RD,
  input  logic        WR,
  input  logic        ASSIST,
  input  logic        PRE,
  input  logic        TMQ,
  input  logic [3:0]  AQ,
  input  logic [15:0] DQ,
  output logic        VGOOD,
  output logic        DONE,
  output logic        TA,
  output logic        TW,
  output logic        DWL,
  output logic        PRDONE,
  output logic        PDONE,
  output logic [15:0] Q
);

  logic [15:0] memory [0:15];

  // --------------------------------------------------------------------------
  //  Read path model
  // --------------------------------------------------------------------------

  real t_replica, split, t_se, access;

  passim_read_model read_path (
    .tm(TMQ), .t_replica(t_replica), .split(split), .t_se(t_se), .access(access)
  );

  // --------------------------------------------------------------------------
  //  Sleep block
  // --------------------------------------------------------------------------

  // RET clears VGOOD at once, so the clamps engage before VDDP falls
  initial VGOOD = 1'b0;

  always @(RET) begin
    if (RET !== 1'b0) VGOOD = 1'b0;
    else begin
      #(T_WAKE);
      if (RET === 1'b0) VGOOD = 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  //  Decoder and dummy decode row
  // --------------------------------------------------------------------------

  // RL and WL are clamped low while VGOOD is low
  logic read_line, write_line;

  assign #(T_DECODE) read_line  = RD & VGOOD;
  assign #(T_DECODE) write_line = WR & VGOOD;
  assign #(T_DECODE) DWL        = WR & VGOOD;

  // --------------------------------------------------------------------------
  //  Precharge state
  // --------------------------------------------------------------------------

  // A new access finds the bitlines restored when precharge stayed on for
  // the restore that the last access needs, a full swing after a write.
  logic    bitline_free, replica_free;
  realtime precharge_on_time = 0.0;
  real     restore_needed    = 0.0;
  bit      restored          = 1'b1;

  assign #(T_RELEASE_BL, 0.0)  bitline_free = ~PRE;
  assign #(T_RELEASE_RBL, 0.0) replica_free = ~PRE;

  always @(posedge PRE) precharge_on_time = $realtime;
  always @(negedge PRE) restored = ($realtime - precharge_on_time >= restore_needed);
  always @(negedge read_line) restore_needed = T_RESTORE_READ;
  always @(negedge write_line) restore_needed = T_RESTORE_WRITE;

  // --------------------------------------------------------------------------
  //  Hazards seen by a read or a write
  // --------------------------------------------------------------------------

  // A hazard is latched while its line is high and read when the line ends
  bit read_hazard, write_hazard;
  bit se_pending = 1'b0;

  always @(posedge read_line)
    read_hazard = (bitline_free !== 1'b1 || WR !== 1'b0 || !restored);

  always @(posedge write_line) write_hazard = (bitline_free !== 1'b1 || RD !== 1'b0);

  // Precharge back on, or a line of the other kind, while a line is open
  always @(bitline_free or RD or WR) begin
    if (read_line === 1'b1 && se_pending && (bitline_free !== 1'b1 || WR !== 1'b0))
      read_hazard = 1'b1;
    if (write_line === 1'b1 && (bitline_free !== 1'b1 || RD !== 1'b0))
      write_hazard = 1'b1;
  end

  // The decoded row must not move under an open line
  always @(AQ) begin
    if (read_line === 1'b1 && se_pending) read_hazard = 1'b1;
    if (write_line === 1'b1) write_hazard = 1'b1;
  end

  always @(DQ) if (write_line === 1'b1) write_hazard = 1'b1;
  always @(TMQ) if (read_line === 1'b1 && se_pending) read_hazard = 1'b1;

  // --------------------------------------------------------------------------
  //  Replica, SE and DONE
  // --------------------------------------------------------------------------

  // RBL discharges only once the replica precharge is off, so a late
  // release delays SE rather than ending the read early.
  logic SE = 1'b0;

  initial DONE = 1'b0;

  always @(posedge read_line) begin : replica
    se_pending = 1'b1;
    wait (replica_free === 1'b1 || read_line !== 1'b1);
    if (read_line === 1'b1) begin
      #(t_replica + read_path.t_fix);
      SE = 1'b1;
      sense();
      se_pending = 1'b0;
      #(T_DONE);
      DONE = 1'b1;
    end else
      se_pending = 1'b0;
  end

  always @(posedge DONE) begin
    wait (PRE === 1'b1 && read_line === 1'b0);
    #(T_RBL_RESTORE);
    SE   = 1'b0;
    DONE = 1'b0;
  end

  // --------------------------------------------------------------------------
  //  Sense decision and output latch
  // --------------------------------------------------------------------------

  logic [3:0] read_address;

  always @(posedge read_line) read_address = AQ;

  task automatic sense;
    if (read_hazard || split <= OFFSET || ^read_address === 1'bx)
      Q = 16'hxxxx;
    else
      Q = memory[read_address];
  endtask

  // The output latch sits on VDDP, which collapses in retention
  always @(posedge RET) Q = 16'hxxxx;

  // --------------------------------------------------------------------------
  //  Write
  // --------------------------------------------------------------------------

  logic [3:0] write_address;
  realtime    write_start;

  always @(posedge write_line) begin
    write_address = AQ;
    write_start   = $realtime;
  end

  // The cells regenerate only once the header is back on, so the assist
  // must have ended before WL falls.
  always @(negedge write_line) begin
    if (^write_address === 1'bx) begin
      for (int row = 0; row < 16; row++) memory[row] = 16'hxxxx;
    end else if (write_hazard || ASSIST !== 1'b0 || $realtime - write_start < T_FLIP)
      memory[write_address] = 16'hxxxx;
    else
      memory[write_address] = DQ;
  end

  // --------------------------------------------------------------------------
  //  Write timer and precharge timers
  // --------------------------------------------------------------------------

  // Each tap is gated by its source, so it falls at once with it
  logic write_late_assist, write_late_end, precharge_late_read, precharge_late_write;

  assign #(T_TA, 0.0)     write_late_assist    = WR;
  assign #(T_TW, 0.0)     write_late_end       = WR;
  assign #(T_PRDONE, 0.0) precharge_late_read  = PRE;
  assign #(T_PDONE, 0.0)  precharge_late_write = PRE;

  assign TA     = WR & write_late_assist;
  assign TW     = WR & write_late_end;
  assign PRDONE = PRE & precharge_late_read;
  assign PDONE  = PRE & precharge_late_write;

endmodule
