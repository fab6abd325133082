// Sweep position and multiplexer selects
`timescale 1ps/1ps

module casweep_position (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       step,
  output logic [4:0] position,
  output logic       root,
  output logic [2:0] sele,
  output logic [2:0] selo
);

  logic [4:0] next_position;
  logic [4:0] staged_position;

  assign next_position   = position + 5'd1;
  assign staged_position = position + 5'd2;
  assign root            = position[0];

  // Step, and stage the next select of the half that the new root leaves
  // mux16 takes the staged select into that half only after the root has left it, so
  // the half is idle for most of the 1.5 ns in which the select settles.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      position <= 5'd0;
      sele     <= 3'd0;
      selo     <= 3'd0;
    end else if (step) begin
      position <= next_position;
      if (next_position[0])
        sele <= staged_position[3:1];
      else
        selo <= staged_position[3:1];
    end

endmodule
