// Self-synchronising PRBS checker

module prbs_checker
  import lastrack_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        resync,
    input  logic        check,
    input  logic        long_sequence,
    input  logic [15:0] word,
    output logic [15:0] error_count
);

  logic [30:0] history;
  logic [46:0] received;
  logic [15:0] errors;
  logic [1:0]  filled;
  logic [16:0] total;
  logic [4:0]  word_errors;

  // Predict each received bit from the bits received before it
  always_comb begin
    received = {word, history};
    for (int i = 0; i < 16; i++) begin
      if (long_sequence)
        errors[i] = received[31 + i] ^ received[i] ^ received[i + 3];
      else
        errors[i] = received[31 + i] ^ received[24 + i] ^ received[25 + i];
    end
  end

  assign total = {1'b0, error_count} + {12'b0, word_errors};

  // Count each word's errors, and add them a word later
  // Add after two words have filled the history, and saturate.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      filled      <= '0;
      word_errors <= '0;
      error_count <= '0;
    end else begin
      if (resync) filled <= '0;
      else if (check) begin
        history <= received[46:16];
        if (filled != 2'd2) filled <= filled + 2'd1;
      end
      word_errors <= check && !resync && !clear && filled == 2'd2 ? popcount16(errors) : 5'd0;
      if (clear) error_count <= '0;
      else error_count <= total[16] ? 16'hFFFF : total[15:0];
    end
  end

endmodule
