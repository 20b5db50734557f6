// ============================================================================
//  passim_model.sv - real-number model of the Passim read path
// ============================================================================

// Units are fF, uA, V and ns, so that C V / I comes out in ns and
// I t / C in V. Every quantity is evaluated once per access from its
// parameters, so the model runs in any event-driven simulator.

module passim_read_model #(
  // The defaults are the tt figures of the model bench

  // Supply and SE inverter
  parameter real VDD        = 1.193,  // V, RBL precharge level
  parameter real V_TRIP     = 0.533,  // V, RBL level at which the SE inverter turns

  // Currents, averaged over the swing that each line makes
  parameter real I_CELL     = 10.10,  // uA, one cell's read stack into its bitline
  parameter real I_REPLICA  = 10.11,  // uA, one replica stack into RBL

  // Capacitances, as charge over the swing
  parameter real C_BL       = 49.60,  // fF, bitline against the split it makes
  parameter real C_RBL      = 67.94,  // fF, replica bitline with its extra load

  // Replica stacks enabled
  parameter real N_NORMAL   = 8.0,
  parameter real N_TM       = 16.0,

  // Fixed delays
  parameter real T_FIX      = 0.437,  // ns, RBL at the trip point to SE at VDD/2
  parameter real T_FIX_TM   = 0.398,  // ns, the same on the steeper RBL edge of TM
  parameter real T_SKEW     = 0.162,  // ns, replica's SL falling ahead of the selected row's
  parameter real T_TURN_ON  = 0.161,  // ns, source line at VDD/2 to the stacks' full current
  parameter real T_INPUT    = 0.531,  // ns, CLK to RD through the clock gate and registers
  parameter real T_DECODE   = 0.666,  // ns, RD to the selected row's SL at VDD/2
  parameter real T_SENSE    = 0.844,  // ns, SE to the amplifier's decision
  parameter real T_OUTPUT   = 0.942   // ns, decision to Q through the latch and Q driver
) (
  input  logic tm,
  output real  t_replica,   // ns, RBL from its precharge level to the trip point
  output real  split,       // V, bitline split when SE fires
  output real  t_se,        // ns, CLK to SE
  output real  access       // ns, CLK to Q
);

  // --------------------------------------------------------------------------
  //  Replica discharge
  // --------------------------------------------------------------------------

  real stacks, t_fix;

  always @* begin
    stacks    = tm ? N_TM : N_NORMAL;
    t_fix     = tm ? T_FIX_TM : T_FIX;
    t_replica = C_RBL * (VDD - V_TRIP) / (stacks * I_REPLICA);
  end

  // --------------------------------------------------------------------------
  //  Split at SE
  // --------------------------------------------------------------------------

  // The selected bitline discharges from the fall of its own SL until SE
  // fires. That fall trails the replica's by T_SKEW, and both stacks take
  // the same T_TURN_ON to reach their current, so
  //   split = I_CELL (t_replica + T_FIX - T_SKEW) / C_BL
  //         = (C_RBL / C_BL) (VDD - V_TRIP) (I_CELL / I_REPLICA) / N
  //           + I_CELL (T_FIX - T_SKEW) / C_BL
  always @*
    split = I_CELL * (t_replica + t_fix - T_SKEW) / C_BL;

  // --------------------------------------------------------------------------
  //  Access time, stage by stage
  // --------------------------------------------------------------------------

  always @* begin
    t_se   = T_INPUT + T_DECODE - T_SKEW + T_TURN_ON + t_replica + t_fix;
    access = t_se + T_SENSE + T_OUTPUT;
  end

endmodule
