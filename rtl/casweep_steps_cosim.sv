// Free-running sweep selects for ngspice d_cosim
`timescale 1ps/1ps

module casweep_steps_cosim #(
  parameter int SELECT_BUDGET = 1000,
  parameter int COSIM_DELAY   = 100
) (
  input  logic [0:1] in,
  output logic [0:6] out
);

  logic       reset_n;
  logic [4:0] position;
  logic       root;
  logic [2:0] sele;
  logic [2:0] selo;

  // Reset from the testbench's power-on pulse, which ends long before the first clock
  assign reset_n = in[1];

  casweep_position steps (
    .clk      (in[0]),
    .rst_n    (reset_n),
    .step     (1'b1),
    .position (position),
    .root     (root),
    .sele     (sele),
    .selo     (selo)
  );

  // Delay the selects by the same budget as in casweep_cosim, less the d_cosim delay
  always @* out <= #(SELECT_BUDGET - COSIM_DELAY) {root, sele[0], sele[1], sele[2], selo[0], selo[1], selo[2]};

endmodule
