// Late decision select
`timescale 1ps/1ps

// Keep this mux as a level of its own, so that synthesis cannot merge the select into the
// logic ahead of it. decision, captured on the falling clock, reaches it only half a
// period before the rising edge.
(* keep_hierarchy *)
module casweep_late_select #(
  parameter int WIDTH = 1
) (
  input  logic             select,
  input  logic [WIDTH-1:0] one,
  input  logic [WIDTH-1:0] zero,
  output logic [WIDTH-1:0] out
);

  assign out = select ? one : zero;

endmodule
