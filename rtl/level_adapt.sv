// Sign-sign adaptation of the error-slicer level

module level_adapt
  import lastrack_pkg::*;
(
    input  logic        rclk_125,
    input  logic        rst_n,
    input  logic [15:0] data_word,
    input  logic [15:0] error_word,
    input  logic        enable,
    input  logic        freeze,
    input  logic        calibrate,
    input  logic        zero,
    input  logic [1:0]  decimation,
    input  logic        override_enable,
    input  logic [5:0]  override_code,
    output logic [5:0]  level,
    output logic        full_scale
);

  logic signed [5:0]  vote;
  logic signed [9:0]  tally, tally_next, limit;
  logic [5:0]  saved;
  logic        zeroed;

  // Vote up where a one sits above the level and down where it sits below, a word later
  always_ff @(posedge rclk_125 or negedge rst_n) begin
    if (!rst_n) vote <= '0;
    else vote <= $signed({1'b0, popcount16(data_word & error_word)}) -
                 $signed({1'b0, popcount16(data_word & ~error_word)});
  end

  assign tally_next = tally + {{4{vote[5]}}, vote};
  assign limit = 10'sd32 <<< decimation;
  assign full_scale = level == 6'd63;

  // Move one code when the tally reaches the limit, so the level steps at most once in several words
  // While zero is high the level sits at 0, so the error slicers decide every bit as the data slicers
  // do, and the adapted level returns when it falls.
  always_ff @(posedge rclk_125 or negedge rst_n) begin
    if (!rst_n) begin
      level  <= '0;
      tally  <= '0;
      saved  <= '0;
      zeroed <= 1'b0;
    end else if (calibrate) begin
      level  <= '0;
      tally  <= '0;
      zeroed <= 1'b0;
    end else if (zero) begin
      if (!zeroed) saved <= level;
      zeroed <= 1'b1;
      level  <= '0;
      tally  <= '0;
    end else if (zeroed) begin
      level  <= saved;
      zeroed <= 1'b0;
    end else if (override_enable) begin
      tally <= '0;
      if (level < override_code) level <= level + 6'd1;
      else if (level > override_code) level <= level - 6'd1;
    end else if (enable && !freeze) begin
      if (tally_next >= limit) begin
        tally <= '0;
        if (level != 6'd63) level <= level + 6'd1;
      end else if (tally_next <= -limit) begin
        tally <= '0;
        if (level != 6'd0) level <= level - 6'd1;
      end else begin
        tally <= tally_next;
      end
    end
  end

endmodule
