// casweep_ctrl for ngspice d_cosim
`timescale 1ps/1ps

module casweep_cosim #(
  parameter int TRIM_BUDGET   = 1000,
  parameter int SELECT_BUDGET = 1000,
  parameter int STATUS_BUDGET = 1000,
  parameter int COSIM_DELAY   = 100
) (
  input  logic [0:3]  in,
  output logic [0:21] out
);

  logic [4:0] trim;
  logic       cal;
  logic       root;
  logic [2:0] sele;
  logic [2:0] selo;
  logic       done;
  logic       cal_sat;
  logic [4:0] edge_position;
  logic       found;
  logic       tick;

  casweep_ctrl ctrl (
    .ckl           (in[0]),
    .rst_n         (in[1]),
    .sweep         (in[2]),
    .dec           (in[3]),
    .trim          (trim),
    .cal           (cal),
    .root          (root),
    .sele          (sele),
    .selo          (selo),
    .done          (done),
    .cal_sat       (cal_sat),
    .edge_position (edge_position),
    .found         (found),
    .tick          (tick)
  );

  // Delay every output by its clock-to-output budget
  // The budgets are those of the flow's constraints against the rising ckl. The d_cosim
  // instance adds COSIM_DELAY, which must be at least the transient step limit, so that
  // ngspice never has to back up past an output that Icarus has already made.
  // Transport delays keep every transition, as a gate path would.
  always @* out[0:5]   <= #(TRIM_BUDGET - COSIM_DELAY) {trim[0], trim[1], trim[2], trim[3], trim[4], cal};
  always @* out[6:12]  <= #(SELECT_BUDGET - COSIM_DELAY) {root, sele[0], sele[1], sele[2], selo[0], selo[1], selo[2]};
  always @* out[13:21] <= #(STATUS_BUDGET - COSIM_DELAY) {done, cal_sat, edge_position[0], edge_position[1],
                                                          edge_position[2], edge_position[3], edge_position[4],
                                                          found, tick};

endmodule
