// Offset calibration
`timescale 1ps/1ps

module casweep_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,
  output logic [4:0] trim,
  output logic       cal,
  output logic       done,
  output logic       cal_sat
);

  logic [1:0] settle_count;
  logic       settled;
  logic [4:0] trial;
  logic [1:0] vote;
  logic       first_vote;
  logic       second_vote;
  logic       deciding;
  logic [4:0] trim_kept;
  logic [4:0] trim_dropped;
  logic [4:0] trim_if_one;
  logic [4:0] trim_if_zero;
  logic [4:0] trim_next;

  // decision is the comparator's output captured on the falling clock, so at each rising
  // edge it belongs to the strobe before last. A trial code set at one edge therefore
  // shows first in the decision read two edges later, and the read in between is skipped.

  // Work out the next code for either third vote, and let decision pick one at the end
  assign deciding     = !done && settled && trial != 5'b00000 && vote == 2'd3;
  assign trim_kept    = (trim & ~trial) | trial | (trial >> 1);
  assign trim_dropped = (trim & ~trial) | (trial >> 1);
  assign trim_if_one  = !deciding ? trim : (first_vote | second_vote) ? trim_kept : trim_dropped;
  assign trim_if_zero = !deciding ? trim : (first_vote & second_vote) ? trim_kept : trim_dropped;

  casweep_late_select #(.WIDTH(5)) trim_select (
    .select (decision),
    .one    (trim_if_one),
    .zero   (trim_if_zero),
    .out    (trim_next)
  );

  // Keep the trial bit on a majority of the three votes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      trim <= 5'b10000;
    else
      trim <= trim_next;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal          <= 1'b1;
      done         <= 1'b0;
      cal_sat      <= 1'b0;
      settle_count <= 2'd0;
      settled      <= 1'b0;
      trial        <= 5'b10000;
      vote         <= 2'd0;
      first_vote   <= 1'b0;
      second_vote  <= 1'b0;
    end else if (!done) begin
      // Skip the strobes that settle the bootstrap and hold nodes
      if (!settled) begin
        settle_count <= settle_count + 2'd1;
        settled      <= settle_count == 2'd3;
      end else if (trial != 5'b00000) begin
        // Skip the stale read, collect three votes and move to the next bit
        case (vote)
          2'd0: vote <= 2'd1;
          2'd1: begin
            first_vote <= decision;
            vote       <= 2'd2;
          end
          2'd2: begin
            second_vote <= decision;
            vote        <= 2'd3;
          end
          default: begin
            trial <= trial >> 1;
            vote  <= 2'd0;
          end
        endcase
      end else begin
        // Finish and flag a code at either end of the range
        done    <= 1'b1;
        cal     <= 1'b0;
        cal_sat <= (trim == 5'd0) || (trim == 5'd31);
      end
    end

endmodule
