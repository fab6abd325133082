// casweep calibration and sweep logic
`timescale 1ps/1ps

module casweep_ctrl (
  input  logic       ckl,
  input  logic       rst_n,
  input  logic       sweep,
  input  logic       dec,
  output logic [4:0] trim,
  output logic       cal,
  output logic       root,
  output logic [2:0] sele,
  output logic [2:0] selo,
  output logic       done,
  output logic       cal_sat,
  output logic [4:0] edge_position,
  output logic       found,
  output logic       tick
);

  logic       reset_n;
  logic       sweep_sync;
  logic       stepping;
  logic [4:0] position;
  logic       decision;
  logic       search_decision;
  logic       lowest_decision;

  casweep_reset_sync reset_sync (
    .clk      (ckl),
    .rst_n_in (rst_n),
    .rst_n    (reset_n)
  );

  casweep_sync sweep_sync_stage (
    .clk   (ckl),
    .rst_n (reset_n),
    .d     (sweep),
    .q     (sweep_sync)
  );

  // Capture the comparator on the falling clock, which comes with the next sample
  // At the slow corners the latch resolves 530 to 730 ps after its strobe, later than the
  // rising clock, so it is read at the start of the next sample instead. Calibration, the
  // search's lowest-position select and the rest of the search each take a copy of their
  // own, so that no copy drives more than seven loads.
  casweep_capture decision_capture (
    .clk   (ckl),
    .rst_n (reset_n),
    .d     (dec),
    .q     (decision)
  );

  casweep_capture search_capture (
    .clk   (ckl),
    .rst_n (reset_n),
    .d     (dec),
    .q     (search_decision)
  );

  casweep_capture lowest_capture (
    .clk   (ckl),
    .rst_n (reset_n),
    .d     (dec),
    .q     (lowest_decision)
  );

  casweep_cal calibration (
    .clk      (ckl),
    .rst_n    (reset_n),
    .decision (decision),
    .trim     (trim),
    .cal      (cal),
    .done     (done),
    .cal_sat  (cal_sat)
  );

  assign stepping = done & sweep_sync;

  casweep_position steps (
    .clk      (ckl),
    .rst_n    (reset_n),
    .step     (stepping),
    .position (position),
    .root     (root),
    .sele     (sele),
    .selo     (selo)
  );

  casweep_search search (
    .clk             (ckl),
    .rst_n           (reset_n),
    .active          (stepping),
    .decision        (search_decision),
    .lowest_decision (lowest_decision),
    .position        (position),
    .edge_position   (edge_position),
    .found           (found),
    .tick            (tick)
  );

endmodule
