// Edge search over one sweep
`timescale 1ps/1ps

module casweep_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       decision,
  input  logic       lowest_decision,
  input  logic [4:0] position,
  output logic [4:0] edge_position,
  output logic       found,
  output logic       tick
);

  logic [2:0] issued;
  logic [4:0] paired;
  logic [4:0] count;
  logic       complete;
  logic       first_dec;
  logic       last_dec;
  logic       crossed;
  logic [4:0] lowest;
  logic       starting;
  logic       armed;
  logic       wrap_rising;
  logic [4:0] lowest_if_rising;
  logic [4:0] lowest_next;
  logic       crossed_if_one;
  logic       crossed_if_zero;
  logic       crossed_next;

  // Pair the captured decision with its position
  // decision was captured on the last falling edge and belongs to the strobe before it,
  // whose position was issued two rising edges before position. paired is a register of
  // its own, which follows position - 2 because both step on active, to take the
  // subtraction off the path into lowest.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      paired <= 5'd30;
    else if (active)
      paired <= position - 5'd1;

  // A crossing within the sweep, and the one from its last to its first decision
  assign starting    = active && issued[2] && count == 5'd0;
  assign armed       = active && issued[2] && count != 5'd0 && !last_dec && (!crossed || paired < lowest);
  assign wrap_rising = first_dec & ~last_dec & (!crossed || paired < lowest);

  // Work out the lowest crossing for either decision, and let decision pick one at the end
  assign lowest_if_rising = armed ? paired : lowest;
  assign crossed_if_one   = !starting && (armed || crossed);
  assign crossed_if_zero  = !starting && crossed;

  casweep_late_select #(.WIDTH(5)) lowest_select (
    .select (lowest_decision),
    .one    (lowest_if_rising),
    .zero   (lowest),
    .out    (lowest_next)
  );

  casweep_late_select crossed_select (
    .select (decision),
    .one    (crossed_if_one),
    .zero   (crossed_if_zero),
    .out    (crossed_next)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lowest  <= 5'd0;
      crossed <= 1'b0;
    end else begin
      lowest  <= lowest_next;
      crossed <= crossed_next;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      issued        <= 3'b000;
      count         <= 5'd0;
      complete      <= 1'b0;
      first_dec     <= 1'b0;
      last_dec      <= 1'b0;
      edge_position <= 5'd0;
      found         <= 1'b0;
      tick          <= 1'b0;
    end else begin
      complete <= 1'b0;

      // Walk the decisions in position order, restarting whenever the sweep stops
      if (!active) begin
        issued <= 3'b000;
        count  <= 5'd0;
      end else begin
        issued <= {issued[1:0], 1'b1};
        if (issued[2]) begin
          if (count == 5'd0)
            first_dec <= decision;
          last_dec <= decision;
          count    <= count + 5'd1;
          complete <= count == 5'd31;
        end
      end

      // Close the circle at the first position and publish
      // One edge after the last decision, paired is again the sweep's first position.
      if (complete) begin
        if (wrap_rising)
          edge_position <= paired;
        else if (crossed)
          edge_position <= lowest;
        found <= crossed | (first_dec & ~last_dec);
        tick  <= ~tick;
      end
    end

endmodule
