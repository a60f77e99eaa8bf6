// Transmit gearbox and scrambler

module tx_gearbox
  import lastrack_pkg::*;
(
    input  logic        clk_word,
    input  logic        clk_250,
    input  logic        rst_n,
    input  logic [2:0]  source,
    input  logic [1:0]  mode,
    input  logic [15:0] tx_word,
    output logic [3:0]  tx_even,
    output logic [3:0]  tx_odd
);

  logic [30:0] scrambler;
  // The extended history's oldest 16 bits fall out of the register by design
  /* verilator lint_off UNUSEDSIGNAL */
  logic [46:0] scrambler_next;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] test_word;
  logic [15:0] next_word;
  logic [15:0] line_word;
  logic        word_toggle;
  logic        toggle_seen;
  logic [7:0]  upper_half;

  assign scrambler_next = prbs_extend(scrambler, 1'b1);

  prbs_generator test_pattern (
      .clk          (clk_word),
      .rst_n        (rst_n),
      .advance      (source == SOURCE_TEST),
      .long_sequence(mode == MODE_PRBS31),
      .word         (test_word)
  );

  // Choose the next word
  always_comb begin
    case (source)
      SOURCE_FILL:    next_word = scrambler_next[46:31];
      SOURCE_USER:    next_word = tx_word ^ scrambler_next[46:31];
      SOURCE_TEST:    next_word = test_word;
      SOURCE_MARKER0: next_word = MARKER0;
      SOURCE_MARKER1: next_word = {MARKER1_HIGH, marker_code(mode)};
      default:        next_word = '0;
    endcase
  end

  // Register the word and restart the scrambler after the marker
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      scrambler   <= PRBS_SEED;
      line_word   <= '0;
      word_toggle <= 1'b0;
    end else begin
      scrambler   <= source == SOURCE_MARKER1 ? PRBS_SEED : scrambler_next[46:16];
      line_word   <= next_word;
      word_toggle <= ~word_toggle;
    end
  end

  // Send the low half in the first clk_250 cycle of each word, LSB first
  // The toggle is launched on clk_word and captured half a word later on clk_250.
  always_ff @(posedge clk_250 or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      upper_half  <= '0;
      tx_even     <= '0;
      tx_odd      <= '0;
    end else begin
      toggle_seen <= word_toggle;
      if (word_toggle != toggle_seen) begin
        upper_half <= line_word[15:8];
        tx_even    <= {line_word[6], line_word[4], line_word[2], line_word[0]};
        tx_odd     <= {line_word[7], line_word[5], line_word[3], line_word[1]};
      end else begin
        tx_even <= {upper_half[6], upper_half[4], upper_half[2], upper_half[0]};
        tx_odd  <= {upper_half[7], upper_half[5], upper_half[3], upper_half[1]};
      end
    end
  end

endmodule
