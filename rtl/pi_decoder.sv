// Interpolator code decoder

module pi_decoder (
    input  logic        rclk_125,
    input  logic        rst_n,
    input  logic [5:0]  code,
    input  logic        move_up,
    input  logic        move_down,
    output logic [15:0] pi_w,
    output logic        pi_sign_i,
    output logic        pi_sign_q
);

  logic [15:0] weights;
  logic [5:0]  code_up, code_down;
  logic [1:0]  quadrant;

  // Steer units 0 to on_i - 1 to I, where on_i = 16 - step in even quadrants and step in odd ones
  function automatic logic [15:0] units_on_i(input logic [4:0] value);
    logic [4:0] count;
    count = value[4] ? {1'b0, value[3:0]} : 5'd16 - {1'b0, value[3:0]};
    for (int k = 0; k < 16; k++) units_on_i[k] = k < count;
  endfunction

  // Decode the held code and both neighbours, then pick the one the loop moves to
  assign code_up   = code + 6'd1;
  assign code_down = code - 6'd1;
  assign weights   = move_up ? units_on_i(code_up[4:0]) : move_down ? units_on_i(code_down[4:0]) : units_on_i(code[4:0]);
  assign quadrant  = move_up ? code_up[5:4] : move_down ? code_down[5:4] : code[5:4];

  // Register the outputs inverted, so a cleared register is already code 0 before the
  // recovered clock first runs and no unit pattern outside the code table reaches the mixer
  logic [15:0] weights_n;
  logic        sign_i_n, sign_q_n;

  always_ff @(posedge rclk_125 or negedge rst_n) begin
    if (!rst_n) begin
      weights_n <= '0;
      sign_i_n  <= 1'b0;
      sign_q_n  <= 1'b0;
    end else begin
      weights_n <= ~weights;
      sign_i_n  <= !(quadrant == 2'd0 || quadrant == 2'd3);
      sign_q_n  <= !(quadrant == 2'd0 || quadrant == 2'd1);
    end
  end

  assign pi_w      = ~weights_n;
  assign pi_sign_i = ~sign_i_n;
  assign pi_sign_q = ~sign_q_n;

endmodule
