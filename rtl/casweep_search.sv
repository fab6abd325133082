// Edge search over one sweep
`timescale 1ps/1ps

module casweep_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       decision,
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
  logic       rising;
  logic       wrap_rising;

  // Pair the captured decision with its position
  // decision was captured on the last falling edge and belongs to the strobe before it,
  // whose position was issued two rising edges before position.
  assign paired = position - 5'd2;

  // A crossing within the sweep, and the one from its last to its first decision
  assign rising      = decision & ~last_dec & (!crossed || paired < lowest);
  assign wrap_rising = first_dec & ~last_dec & (!crossed || paired < lowest);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      issued        <= 3'b000;
      count         <= 5'd0;
      complete      <= 1'b0;
      first_dec     <= 1'b0;
      last_dec      <= 1'b0;
      crossed       <= 1'b0;
      lowest        <= 5'd0;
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
          if (count == 5'd0) begin
            first_dec <= decision;
            crossed   <= 1'b0;
          end else if (rising) begin
            lowest  <= paired;
            crossed <= 1'b1;
          end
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
