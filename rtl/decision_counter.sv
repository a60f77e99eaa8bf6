// Ones count of one slicer for calibration votes

module decision_counter
  import lastrack_pkg::*;
(
    input  logic        rclk_125,
    input  logic        rst_n,
    input  logic [15:0] data_word,
    input  logic [15:0] error_word,
    input  logic        request_toggle,
    input  logic [1:0]  slicer,
    output logic        done_toggle,
    output logic [6:0]  ones
);

  localparam logic [3:0] FIRST_WORD = 4'd2;
  localparam logic [3:0] LAST_WORD  = 4'd9;

  logic [7:0] decisions;
  logic [6:0] word_ones;
  logic [3:0] words;
  logic [6:0] count;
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

  assign word_ones = {2'b0, popcount16({8'b0, decisions})};

  // Skip the words decided before the request, then count 64 decisions
  always_ff @(posedge rclk_125 or negedge rst_n) begin
    if (!rst_n) begin
      request_seen <= 1'b0;
      busy         <= 1'b0;
      words        <= '0;
      count        <= '0;
      ones         <= '0;
      done_toggle  <= 1'b0;
    end else begin
      request_seen <= request_toggle;
      if (request_toggle != request_seen) begin
        busy  <= 1'b1;
        words <= '0;
        count <= '0;
      end else if (busy) begin
        words <= words + 4'd1;
        if (words >= FIRST_WORD) count <= count + word_ones;
        if (words == LAST_WORD) begin
          busy        <= 1'b0;
          ones        <= count + word_ones;
          done_toggle <= ~done_toggle;
        end
      end
    end
  end

endmodule
