// Decision capture
`timescale 1ps/1ps

// Keep every copy as a level of its own, so that synthesis cannot merge the copies into one
// register whose load would need a buffer on the half-period paths behind it.
(* keep_hierarchy *)
module casweep_capture (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      q <= 1'b0;
    else
      q <= d;

endmodule
