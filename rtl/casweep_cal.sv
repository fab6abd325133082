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
  logic       majority;

  // decision is the comparator's output captured on the falling clock, so at each rising
  // edge it belongs to the strobe before last. A trial code set at one edge therefore
  // shows first in the decision read two edges later, and the read in between is skipped.
  assign majority = (first_vote & second_vote) | (decision & (first_vote ^ second_vote));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim         <= 5'b10000;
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
        // Skip the stale read, collect three votes, keep the trial bit on a majority of 1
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
            trim  <= (trim & ~trial) | (majority ? trial : 5'b00000) | (trial >> 1);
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
