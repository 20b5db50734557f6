// ============================================================================
//  screening.sv - test-mode screening over mismatch draws
// ============================================================================

`timescale 1ns/1ps

// Each draw is one column: one sense amplifier offset and its 16 cells'
// read currents. A column reads a checkerboard and its inverse, so it fails
// where the split of its weakest cell falls below the offset's magnitude.
// The split scales with the cell current in the model, so a cell drawn at
// I_CELL (1 + d) gives the corner's split times (1 + d).

module screening_tb;

  localparam int CORNERS = 5;
  localparam int CELLS   = 16;
  localparam int SCALE   = 1000000;

  // Corner models, written by scripts/screening.py
  real split_normal [CORNERS];
  real split_tm     [CORNERS];
  `include "screening_corners.svh"

  // --------------------------------------------------------------------------
  //  Draws
  // --------------------------------------------------------------------------

  integer seed, draws, tester;
  real    offset_mean, offset_sigma, cell_sigma;

  integer fail_normal [CORNERS];
  integer fail_tm     [CORNERS];
  integer escapes, overkill, field_fails, tester_fails;
  real    offset, weakest, drawn;
  bit     field, screened;

  initial begin
    if (!$value$plusargs("draws=%d", draws) || !$value$plusargs("seed=%d", seed) ||
        !$value$plusargs("tester=%d", tester) ||
        !$value$plusargs("offset_mean=%f", offset_mean) || !$value$plusargs("offset_sigma=%f", offset_sigma) ||
        !$value$plusargs("cell_sigma=%f", cell_sigma)) begin
      $display("screening: missing plusarg");
      $fatal(1);
    end
    #1;

    for (int corner = 0; corner < CORNERS; corner++) begin
      fail_normal[corner] = 0;
      fail_tm[corner]     = 0;
    end
    escapes = 0; overkill = 0; field_fails = 0; tester_fails = 0;

    for (int draw = 0; draw < draws; draw++) begin
      offset  = offset_mean + offset_sigma * $dist_normal(seed, 0, SCALE) / SCALE;
      weakest = 1.0;
      for (int member = 0; member < CELLS; member++) begin
        drawn = 1.0 + cell_sigma * $dist_normal(seed, 0, SCALE) / SCALE;
        if (drawn < weakest) weakest = drawn;
      end

      field = 0;
      for (int corner = 0; corner < CORNERS; corner++) begin
        if (split_normal[corner] * weakest < (offset < 0 ? -offset : offset)) begin
          fail_normal[corner]++;
          field = 1;
        end
        if (split_tm[corner] * weakest < (offset < 0 ? -offset : offset))
          fail_tm[corner]++;
      end
      screened = (split_tm[tester] * weakest < (offset < 0 ? -offset : offset)) ||
                 (split_normal[tester] * weakest < (offset < 0 ? -offset : offset));

      if (field) field_fails++;
      if (screened) tester_fails++;
      if (field && !screened) escapes++;
      if (screened && !field) overkill++;
    end

    for (int corner = 0; corner < CORNERS; corner++)
      $display("corner %0d split_normal_mv = %.2f split_tm_mv = %.2f fail_normal = %0d fail_tm = %0d",
               corner, split_normal[corner] * 1e3, split_tm[corner] * 1e3, fail_normal[corner], fail_tm[corner]);
    $display("draws = %0d", draws);
    $display("field_fails = %0d", field_fails);
    $display("tester_fails = %0d", tester_fails);
    $display("escapes = %0d", escapes);
    $display("overkill = %0d", overkill);
    $finish;
  end

endmodule
