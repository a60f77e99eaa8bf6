// Bring-up sequencer

module bringup_sequencer
  import lastrack_pkg::*;
(
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        run,
    input  logic [15:0] timeout_cal,
    input  logic [15:0] timeout_acquire,
    input  logic [15:0] timeout_align,
    input  logic        cal_finished,
    input  logic [1:0]  cal_slicer,
    input  logic [5:0]  code,
    input  logic [5:0]  level,
    input  logic        marker_seen,
    output logic [2:0]  state,
    output logic [1:0]  fault_phase,
    output logic [1:0]  fault_slicer,
    output logic        ready,
    output logic        cal_active,
    output logic        calibrate,
    output logic        search_request,
    output logic [2:0]  source,
    output logic        bias_en,
    output logic        sst_park,
    output logic        sst_mid,
    output logic        fwd_en,
    output logic        pi_park,
    output logic        rxck_en
);

  localparam logic [15:0] BIAS_WORDS       = 16'd16;
  localparam logic [15:0] FORWARD_WORD     = 16'd13;
  localparam logic [15:0] CAL_START_WORD   = 16'd8;
  localparam logic [7:0]  LOCK_WINDOW_LAST = 8'd255;
  localparam logic [5:0]  LOCK_CODE_SPAN   = 6'd12;
  localparam logic [5:0]  LOCK_LEVEL_SPAN  = 6'd2;
  localparam logic [5:0]  LOCK_LEVEL_MIN   = 6'd4;
  localparam logic [1:0]  LOCK_WINDOWS     = 2'd2;
  localparam logic [5:0]  ALIGN_RETRY_WORD = 6'd48;

  logic [15:0] words;
  logic [7:0]  window_words;
  logic [5:0]  previous_code, window_level;
  logic [5:0]  code_step, level_change;
  logic signed [9:0] travel, travel_next, travel_high, travel_low;
  logic        window_steady;
  logic [1:0]  steady_windows;
  logic [5:0]  align_words;
  logic        timed_out;

  // Follow the code's travel across the window, unwrapped
  // The code moves at most a step or two a word, so each word's change is small. A loop that
  // slips cycles returns to the same code every 64 steps, so only the travel shows it.
  assign code_step   = code - previous_code;
  assign travel_next = travel + {{4{code_step[5]}}, code_step};

  // Judge one lock window: code and level steady, level clear of zero
  assign level_change  = level - window_level;
  assign window_steady = travel_high - travel_low <= $signed({4'b0, LOCK_CODE_SPAN}) &&
                         (level_change <= LOCK_LEVEL_SPAN || level_change >= 6'd0 - LOCK_LEVEL_SPAN) &&
                         level >= LOCK_LEVEL_MIN;

  always_comb begin
    case (state)
      STATE_OFFSET_CAL: timed_out = words >= timeout_cal;
      STATE_ACQUIRE:    timed_out = words >= timeout_acquire;
      STATE_ALIGN:      timed_out = words >= timeout_align;
      default:          timed_out = 1'b0;
    endcase
  end

  assign ready      = state == STATE_READY;
  assign cal_active = state == STATE_OFFSET_CAL && words >= CAL_START_WORD;
  assign calibrate  = state == STATE_RESET || state == STATE_BIAS || state == STATE_OFFSET_CAL;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      state          <= STATE_RESET;
      words          <= '0;
      fault_phase    <= PHASE_NONE;
      fault_slicer   <= '0;
      window_words   <= '0;
      previous_code  <= '0;
      travel         <= '0;
      travel_high    <= '0;
      travel_low     <= '0;
      window_level   <= '0;
      steady_windows <= '0;
      align_words    <= '0;
      search_request <= 1'b0;
      source         <= SOURCE_ZEROS;
      bias_en        <= 1'b0;
      sst_park       <= 1'b1;
      sst_mid        <= 1'b0;
      fwd_en         <= 1'b0;
      pi_park        <= 1'b1;
      rxck_en        <= 1'b0;
    end else begin
      search_request <= 1'b0;
      previous_code  <= code;
      if (words != 16'hFFFF) words <= words + 16'd1;

      if (!run) begin
        state       <= STATE_RESET;
        words       <= '0;
        fault_phase <= PHASE_NONE;
        source      <= SOURCE_ZEROS;
        bias_en     <= 1'b0;
        sst_park    <= 1'b1;
        sst_mid     <= 1'b0;
        fwd_en      <= 1'b0;
        pi_park     <= 1'b1;
        rxck_en     <= 1'b0;
      end else if (timed_out) begin
        // Stop in FAULT with the phase and, for calibration, the slicer being retried
        state        <= STATE_FAULT;
        fault_phase  <= state == STATE_OFFSET_CAL ? PHASE_OFFSET_CAL :
                        state == STATE_ACQUIRE ? PHASE_ACQUIRE : PHASE_ALIGN;
        fault_slicer <= cal_slicer;
      end else begin
        case (state)
          STATE_RESET: begin
            state    <= STATE_BIAS;
            words    <= '0;
            bias_en  <= 1'b1;
            sst_park <= 1'b0;
            sst_mid  <= 1'b1;
          end

          // Settle the bias, then start the forwarded clock with the gate still closed
          STATE_BIAS: begin
            if (words == FORWARD_WORD) fwd_en <= 1'b1;
            if (words == BIAS_WORDS - 16'd1) begin
              state   <= STATE_OFFSET_CAL;
              words   <= '0;
              pi_park <= 1'b0;
            end
          end

          // Open the gate, let the clock path settle, and calibrate with the data lane at mid
          STATE_OFFSET_CAL: begin
            rxck_en <= 1'b1;
            if (cal_finished) begin
              state          <= STATE_ACQUIRE;
              words          <= '0;
              sst_mid        <= 1'b0;
              source         <= SOURCE_FILL;
              window_words   <= '0;
              travel         <= '0;
              travel_high    <= '0;
              travel_low     <= '0;
              window_level   <= level;
              steady_windows <= '0;
            end
          end

          // Adapt on scrambled zeros until two windows in a row are steady
          STATE_ACQUIRE: begin
            window_words <= window_words + 8'd1;
            travel       <= travel_next;
            if (travel_next > travel_high) travel_high <= travel_next;
            if (travel_next < travel_low) travel_low <= travel_next;
            if (window_words == LOCK_WINDOW_LAST) begin
              travel       <= '0;
              travel_high  <= '0;
              travel_low   <= '0;
              window_level <= level;
              if (!window_steady) steady_windows <= '0;
              else if (steady_windows + 2'd1 == LOCK_WINDOWS) begin
                state       <= STATE_ALIGN;
                words       <= '0;
                align_words <= '0;
              end else steady_windows <= steady_windows + 2'd1;
            end
          end

          // Arm the search, send one marker pair, and wait for it at the read side
          STATE_ALIGN: begin
            align_words <= align_words == ALIGN_RETRY_WORD ? 6'd0 : align_words + 6'd1;
            search_request <= align_words == 6'd0;
            source <= align_words == 6'd8 ? SOURCE_MARKER0 :
                      align_words == 6'd9 ? SOURCE_MARKER1 : SOURCE_FILL;
            if (marker_seen) begin
              state <= STATE_READY;
              words <= '0;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
