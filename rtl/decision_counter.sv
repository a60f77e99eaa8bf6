// Decision counts for calibration votes and the eye scan

module decision_counter
  import lastrack_pkg::*;
(
    input  logic        rclk_125,
    input  logic        rst_n,
    input  logic [15:0] data_word,
    input  logic [15:0] error_word,
    input  logic        request_toggle,
    input  logic [1:0]  slicer,
    input  logic        mismatch,
    output logic        done_toggle,
    output logic [6:0]  ones,
    output logic [6:0]  odd_ones
);

  localparam logic [6:0] FIRST_WORD     = 7'd2;
  localparam logic [6:0] VOTE_LAST_WORD = 7'd9;
  localparam logic [6:0] SCAN_LAST_WORD = 7'd65;

  logic [7:0] decisions;
  logic [15:0] apart;
  logic [4:0] word_count, odd_word_count;
  logic [6:0] words;
  logic [6:0] last_word;
  logic [7:0] count_next, odd_count_next;
  logic [6:0] count, odd_count;
  logic       request_seen;
  logic       busy;

  // Pick the slicer's eight decisions of the word
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      case (slicer)
        2'd0:    decisions[k] = data_word[2 * k];
        2'd1:    decisions[k] = data_word[2 * k + 1];
        2'd2:    decisions[k] = error_word[2 * k];
        default: decisions[k] = error_word[2 * k + 1];
      endcase
    end
  end

  // Count a vote's ones, or for the scan the bits that each data slicer and its error slicer decided apart
  // The level is held at 0 during the scan, so the error slicers decide each bit at the loop's phase. The
  // even bits hold de and ee, the odd bits do and eo.
  assign apart          = error_word ^ data_word;
  assign word_count     = mismatch ? {1'b0, popcount8({apart[14], apart[12], apart[10], apart[8], apart[6], apart[4],
                                                       apart[2], apart[0]})} : {1'b0, popcount8(decisions)};
  assign odd_word_count = {1'b0, popcount8({apart[15], apart[13], apart[11], apart[9], apart[7], apart[5], apart[3],
                                            apart[1]})};
  assign last_word      = mismatch ? SCAN_LAST_WORD : VOTE_LAST_WORD;
  assign count_next     = {1'b0, count} + {3'b0, word_count};
  assign odd_count_next = {1'b0, odd_count} + {3'b0, odd_word_count};

  // Skip the words decided before the request, then count 64 decisions or 64 words
  always_ff @(posedge rclk_125 or negedge rst_n) begin
    if (!rst_n) begin
      request_seen <= 1'b0;
      busy         <= 1'b0;
      words        <= '0;
      count        <= '0;
      odd_count    <= '0;
      ones         <= '0;
      odd_ones     <= '0;
      done_toggle  <= 1'b0;
    end else begin
      request_seen <= request_toggle;
      if (request_toggle != request_seen) begin
        busy      <= 1'b1;
        words     <= '0;
        count     <= '0;
        odd_count <= '0;
      end else if (busy) begin
        words <= words + 7'd1;
        if (words >= FIRST_WORD) begin
          count     <= count_next[7] ? 7'd127 : count_next[6:0];
          odd_count <= odd_count_next[7] ? 7'd127 : odd_count_next[6:0];
        end
        if (words == last_word) begin
          busy        <= 1'b0;
          ones        <= count_next[7] ? 7'd127 : count_next[6:0];
          odd_ones    <= odd_count_next[7] ? 7'd127 : odd_count_next[6:0];
          done_toggle <= ~done_toggle;
        end
      end
    end
  end

endmodule
