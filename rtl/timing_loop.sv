// Mueller-Muller timing loop

module timing_loop
  import lastrack_pkg::*;
(
    input  logic        rclk_250,
    input  logic        rclk_125,
    input  logic        rst_n,
    input  logic [7:0]  group_data,
    input  logic [7:0]  group_error,
    input  logic [1:0]  older_tail_data,
    input  logic [1:0]  older_tail_error,
    input  logic        enable,
    input  logic        freeze,
    input  logic [3:0]  proportional_gain,
    input  logic [2:0]  integral_gain,
    input  logic [3:0]  detector_bias,
    input  logic        override_enable,
    input  logic [5:0]  override_code,
    input  logic [5:0]  override_fraction,
    output logic [5:0]  code,
    output logic        move_up,
    output logic        move_down
);

  logic [9:0]  window_data, window_error;
  logic [8:1]  early_inner, late_inner;
  logic [2:0]  early_inner_count, late_inner_count;
  logic [5:0]  first_early, first_late, second_early, second_late;
  logic [5:0]  earlier_first_early, earlier_first_late;
  logic [6:0]  early_votes, late_votes;
  logic signed [7:0]  detector, biased;
  logic signed [9:0]  proportional_unit;
  logic signed [17:0] proportional;
  logic signed [19:0] integral, integral_sum;
  logic signed [9:0]  proportional_limited, integral_limited, step_wide;
  logic signed [10:0] fraction_sum;
  logic        clamped;
  logic [11:0] phase;
  logic [5:0]  fraction_next;
  logic [5:0]  code_next;
  logic        run;
  logic [5:0]  override_distance;
  logic [6:0]  dither_sum;
  logic        at_override, above_override;

  // Form the word's sum of z(k) = e(k)d(k-1) - e(k-1)d(k) in sign form
  // An error decision counts only where its own data decision is 1, because the error slicers
  // compare against +level, and a positive sum means the slicers sample early. Summed over a
  // word the sum regroups by error decision into
  //   z = d(15) - d(-1) + 4 * sum over j = 0..14 of e(j)d(j)(d(j-1) - d(j+1))
  //       + 2e(15)d(15)D(14) - 2e(-1)d(-1)D(0),     D = 2d - 1,
  // which needs two counts in place of four and splits at the group boundary.
  assign window_data  = {group_data, older_tail_data};
  assign window_error = {group_error, older_tail_error};

  always_comb begin
    for (int i = 1; i <= 8; i++) begin
      early_inner[i] = window_error[i] & window_data[i] & window_data[i - 1] & ~window_data[i + 1];
      late_inner[i]  = window_error[i] & window_data[i] & ~window_data[i - 1] & window_data[i + 1];
    end
  end

  assign early_inner_count = ones7(early_inner[8:2]);
  assign late_inner_count  = ones7(late_inner[8:2]);

  // Count the first group's early and late votes, j = 0..6 and the word's start
  assign first_early = {1'b0, early_inner_count, 2'b0} +
                       {4'b0, window_error[1] & window_data[1] & ~window_data[2], 1'b0};
  assign first_late  = {1'b0, late_inner_count, 2'b0} + {5'b0, window_data[1]} +
                       {4'b0, window_error[1] & window_data[1] & window_data[2], 1'b0};

  // Count the second group's early and late votes, j = 7..14 and the word's end
  assign second_early = {{1'b0, early_inner_count} + {3'b0, early_inner[1]}, 2'b0} + {5'b0, window_data[9]} +
                        {4'b0, window_error[9] & window_data[9] & window_data[8], 1'b0};
  assign second_late  = {{1'b0, late_inner_count} + {3'b0, late_inner[1]}, 2'b0} +
                        {4'b0, window_error[9] & window_data[9] & ~window_data[8], 1'b0};

  // Hold the first group's counts on rclk_250 and add the second group's before the rclk_125 edge
  // The rclk_125 edge is also an rclk_250 edge, so both halves of the word meet there. The second
  // group's counts and the filter share the half word before that edge, and the code leaves on it.
  always_ff @(posedge rclk_250 or negedge rst_n) begin
    if (!rst_n) begin
      earlier_first_early <= '0;
      earlier_first_late  <= '0;
    end else begin
      earlier_first_early <= first_early;
      earlier_first_late  <= first_late;
    end
  end

  assign early_votes = {1'b0, earlier_first_early} + {1'b0, second_early};
  assign late_votes  = {1'b0, earlier_first_late} + {1'b0, second_late};
  assign detector    = $signed({1'b0, early_votes}) - $signed({1'b0, late_votes});

  // Add the programmable bias, which moves the lock where the detector has slope
  assign biased = detector + {{4{detector_bias[3]}}, detector_bias};

  // Scale the proportional and integral paths into 64ths of a code
  // The proportional gain is 2 or 3 (kp[0]) times 2^kp[3:1] 64ths a unit of the sum, so that a saturated
  // word (a sum near 8) can move the code by a fraction of a step and the loop does not dither by a
  // whole code every word. Both paths are limited before they are added, so the adder stays short.
  assign proportional_unit = proportional_gain[0] ? $signed({{2{biased[7]}}, biased}) * 10'sd3 :
                                                    $signed({{2{biased[7]}}, biased}) * 10'sd2;
  assign proportional = $signed({{8{proportional_unit[9]}}, proportional_unit}) <<< proportional_gain[3:1];
  assign integral_sum = integral + (integral_gain == 3'd0 ? 20'sd0 :
                        ($signed({{12{biased[7]}}, biased}) <<< (integral_gain - 3'd1)));
  assign proportional_limited = proportional > 18'sd256 ? 10'sd256 :
                                proportional < -18'sd256 ? -10'sd256 : proportional[9:0];
  assign integral_limited = $signed(integral[19:8]) > 12'sd128 ? 10'sd128 :
                            $signed(integral[19:8]) < -12'sd128 ? -10'sd128 : {integral[19], integral[16:8]};
  assign step_wide = proportional_limited + integral_limited;

  // Add the fraction and limit the step to one code a word
  // The code moves up when the sum reaches a whole code and down when it falls below zero. A
  // clamped step keeps its fraction, so the limit and the sum are formed side by side.
  assign fraction_sum = $signed({5'b0, phase[5:0]}) + $signed({step_wide[9], step_wide});
  assign clamped = step_wide > 10'sd64 || step_wide < -10'sd64;

  assign run = enable && !freeze;
  assign override_distance = override_code - code;
  assign at_override       = code == override_code;
  assign above_override    = code == override_code + 6'd1;
  assign dither_sum        = {1'b0, phase[5:0]} + {1'b0, override_fraction};
  assign code = phase[11:6];

  // Advance the phase, or walk to the override code one step a word
  // Once there, a fraction of a code is held by moving between the code and the one above, so that
  // the code's mean over the words is the code plus the fraction.
  always_comb begin
    move_up       = 1'b0;
    move_down     = 1'b0;
    fraction_next = phase[5:0];
    if (override_enable && (at_override || above_override)) begin
      fraction_next = dither_sum[5:0];
      move_up       = at_override && dither_sum[6];
      move_down     = above_override && !dither_sum[6];
    end else if (override_enable) begin
      fraction_next = '0;
      move_up       = override_distance < 6'd32;
      move_down     = override_distance >= 6'd32;
    end else if (run) begin
      move_down = fraction_sum[10];
      move_up   = !fraction_sum[10] && fraction_sum[9:6] != 4'd0;
      if (!clamped) fraction_next = fraction_sum[5:0];
    end
  end

  assign code_next = move_up ? code + 6'd1 : move_down ? code - 6'd1 : code;

  always_ff @(posedge rclk_125 or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= '0;
      integral <= '0;
    end else begin
      phase <= {code_next, fraction_next};
      if (integral_gain == 3'd0) integral <= '0;
      else if (run && !override_enable) begin
        if (integral_sum > 20'sd262143) integral <= 20'sd262143;
        else if (integral_sum < -20'sd262143) integral <= -20'sd262143;
        else integral <= integral_sum;
      end
    end
  end

endmodule
