// Bring-up sequencer

module bringup_sequencer
  import lastrack_pkg::*;
(
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        run,
    input  logic        offset_override,
    input  logic [15:0] timeout_cal,
    input  logic [15:0] timeout_acquire,
    input  logic [15:0] timeout_centre,
    input  logic [15:0] timeout_align,
    input  logic        cal_finished,
    input  logic [1:0]  cal_slicer,
    input  logic [5:0]  code,
    input  logic [5:0]  level,
    input  logic        marker_seen,
    input  logic        scan_done_toggle,
    input  logic [6:0]  scan_count_de,
    input  logic [6:0]  scan_count_do,
    output logic [2:0]  state,
    output logic [2:0]  fault_phase,
    output logic [1:0]  fault_slicer,
    output logic        ready,
    output logic        cal_active,
    output logic        calibrate,
    output logic        scanning,
    output logic        scan_request_toggle,
    output logic [6:0]  offset_de,
    output logic [6:0]  offset_do,
    output logic [5:0]  hold_code,
    output logic [5:0]  hold_fraction,
    output logic [27:0] first_edges,
    output logic [7:0]  scan_retries,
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
  localparam logic [5:0]  LOCK_TRAVEL      = 6'd24;
  localparam logic [5:0]  LOCK_LEVEL_SPAN  = 6'd2;
  localparam logic [5:0]  LOCK_LEVEL_MIN   = 6'd4;
  localparam logic [1:0]  LOCK_WINDOWS     = 2'd2;
  localparam logic [5:0]  ALIGN_RETRY_WORD = 6'd48;
  localparam logic [6:0]  SCAN_OPEN_LIMIT  = 7'd2;
  localparam logic [7:0]  TRACK_WORDS      = 8'd32;
  localparam logic [7:0]  HOLD_WORDS       = 8'd16;
  localparam logic [6:0]  OPEN_CODES_MIN   = 7'd8;

  logic [15:0] words;
  logic [7:0]  window_words;
  logic [5:0]  previous_code, window_level, window_code;
  logic signed [17:0] travel_sum, travel_sum_next;
  logic [5:0]  code_step, level_change;
  logic signed [9:0] travel, travel_next;
  logic        window_steady;
  typedef enum logic [1:0] {
    CENTRE_TRACK,
    CENTRE_AVERAGE,
    CENTRE_HOLD,
    CENTRE_SEARCH
  } centre_phase_t;

  centre_phase_t centre_phase;
  logic [7:0]  centre_words;
  logic [1:0]  edge_index;
  logic        walk_up, scan_waiting, scan_done_seen, scan_done;
  logic        scan_restart, edges_found, pair_narrow;
  logic [6:0]  range_distance;
  logic [1:0]  scan_open, at_range_end, edge_found;
  logic [1:0][6:0] open_distance, closed_distance, probe_distance, open_next, closed_next, probe_next;
  logic [1:0][6:0] found_edge, pair_edge, centre_code, probe_code;
  logic [1:0][8:0] edge_sum;
  logic [1:0]  steady_windows;
  logic [5:0]  align_words;
  logic        timed_out;

  // Follow the code's travel across the window, unwrapped
  // The code moves at most a step or two a word, so each word's change is small. A loop that
  // slips cycles returns to the same code every 64 steps, so only the travel shows it.
  assign code_step   = code - previous_code;
  assign travel_next = travel + {{4{code_step[5]}}, code_step};

  // Average the code over the last window, unwrapped
  // The code follows the sinusoidal jitter, so the code at any one word is off the loop's mean phase
  // by up to half the jitter. The scan holds the loop at the window's mean, code and 64ths, which a
  // window of many jitter periods places within a few ps of the lock.
  assign travel_sum_next = travel_sum + $signed({{8{travel_next[9]}}, travel_next});

  // Judge one lock window by the code's net travel, the level steady and clear of zero
  // Sinusoidal jitter legitimately sweeps the code over 10 to 16 codes inside a window, but a loop
  // that slips a cycle travels 64 codes, so the net travel and not the span separates the two.
  assign level_change  = level - window_level;
  assign window_steady = travel_next <= $signed({4'b0, LOCK_TRAVEL}) &&
                         travel_next >= -$signed({4'b0, LOCK_TRAVEL}) &&
                         (level_change <= LOCK_LEVEL_SPAN || level_change >= 6'd0 - LOCK_LEVEL_SPAN) &&
                         level >= LOCK_LEVEL_MIN;

  // Judge each step of the eye scan
  // The error slicers, at level 0 and at the held loop phase, decide each bit, and a step is open for a
  // data slicer while it agrees with its error slicer.
  assign scan_done    = scan_waiting && scan_done_toggle != scan_done_seen;
  assign scan_open[0] = scan_count_de <= SCAN_OPEN_LIMIT;
  assign scan_open[1] = scan_count_do <= SCAN_OPEN_LIMIT;

  // Search each edge by halving the span between the last open and first closed distance from zero
  // The eye is open in one run around the zero-offset code, so the agreement falls off on each side
  // only once. The range end is tried first, and an end that is still open starts the scan again.
  // de and do are searched side by side, each on its own code, so the even and odd clocks' duty error
  // does not split one offset between them. Each edge is searched from a fresh hold, so the drift of the
  // data against the held clock has only the seven steps of one search to act, and the edges are found
  // in the order early, late, late, early.
  assign walk_up        = edge_index == 2'd1 || edge_index == 2'd2;
  assign range_distance = walk_up ? 7'd127 - OFFSET_ZERO_CODE : OFFSET_ZERO_CODE;

  always_comb begin
    for (int p = 0; p < 2; p++) begin
      at_range_end[p] = probe_distance[p] == range_distance;
      open_next[p]    = scan_open[p] ? probe_distance[p] : open_distance[p];
      closed_next[p]  = scan_open[p] ? closed_distance[p] : probe_distance[p];
      edge_found[p]   = closed_next[p] - open_next[p] <= 7'd1;
      probe_next[p]   = edge_found[p] ? open_next[p] : 7'(({1'b0, open_next[p]} + {1'b0, closed_next[p]}) >> 1);
      found_edge[p]   = walk_up ? OFFSET_ZERO_CODE + open_next[p] : OFFSET_ZERO_CODE - open_next[p];
      probe_code[p]   = walk_up ? OFFSET_ZERO_CODE + probe_next[p] : OFFSET_ZERO_CODE - probe_next[p];
      centre_code[p]  = 7'((edge_sum[p] + {2'b0, found_edge[p]} + 9'd2) >> 2);
    end
  end

  // Take a pair of edges narrower than a few codes for a lost reference, not an eye
  // When the held error slicers leave the eye, every step disagrees and both edges land at the zero code.
  assign edges_found  = &edge_found;
  assign pair_narrow  = edge_index[0] &&
                        ((walk_up ? found_edge[0] - pair_edge[0] : pair_edge[0] - found_edge[0]) < OPEN_CODES_MIN ||
                         (walk_up ? found_edge[1] - pair_edge[1] : pair_edge[1] - found_edge[1]) < OPEN_CODES_MIN);
  assign scan_restart = |(scan_open & at_range_end) || edges_found && pair_narrow;

  always_comb begin
    case (state)
      STATE_OFFSET_CAL: timed_out = words >= timeout_cal;
      STATE_ACQUIRE:    timed_out = words >= timeout_acquire;
      STATE_CENTRE:     timed_out = words >= timeout_centre;
      STATE_ALIGN:      timed_out = words >= timeout_align;
      default:          timed_out = 1'b0;
    endcase
  end

  assign ready      = state == STATE_READY;
  assign cal_active = state == STATE_OFFSET_CAL && words >= CAL_START_WORD;
  assign calibrate  = state == STATE_RESET || state == STATE_BIAS || state == STATE_OFFSET_CAL;
  assign scanning   = state == STATE_CENTRE && (centre_phase == CENTRE_HOLD || centre_phase == CENTRE_SEARCH);

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      state               <= STATE_RESET;
      words               <= '0;
      fault_phase         <= STATE_RESET;
      fault_slicer        <= '0;
      window_words        <= '0;
      previous_code       <= '0;
      travel              <= '0;
      travel_sum          <= '0;
      window_level        <= '0;
      window_code         <= '0;
      hold_code           <= '0;
      hold_fraction       <= '0;
      steady_windows      <= '0;
      align_words         <= '0;
      scan_request_toggle <= 1'b0;
      scan_done_seen      <= 1'b0;
      scan_waiting        <= 1'b0;
      centre_phase        <= CENTRE_TRACK;
      centre_words        <= '0;
      edge_index          <= '0;
      edge_sum            <= '0;
      pair_edge           <= '0;
      open_distance       <= '0;
      closed_distance     <= '0;
      probe_distance      <= '0;
      scan_retries        <= '0;
      first_edges         <= '0;
      offset_de           <= OFFSET_ZERO_CODE;
      offset_do           <= OFFSET_ZERO_CODE;
      search_request      <= 1'b0;
      source              <= SOURCE_ZEROS;
      bias_en             <= 1'b0;
      sst_park            <= 1'b1;
      sst_mid             <= 1'b0;
      fwd_en              <= 1'b0;
      pi_park             <= 1'b1;
      rxck_en             <= 1'b0;
    end else begin
      search_request <= 1'b0;
      previous_code  <= code;
      scan_done_seen <= scan_done_toggle;
      if (words != 16'hFFFF) words <= words + 16'd1;

      if (!run) begin
        state        <= STATE_RESET;
        words        <= '0;
        fault_phase  <= STATE_RESET;
        scan_waiting <= 1'b0;
        offset_de    <= OFFSET_ZERO_CODE;
        offset_do    <= OFFSET_ZERO_CODE;
        source       <= SOURCE_ZEROS;
        bias_en      <= 1'b0;
        sst_park     <= 1'b1;
        sst_mid      <= 1'b0;
        fwd_en       <= 1'b0;
        pi_park      <= 1'b1;
        rxck_en      <= 1'b0;
      end else if (timed_out) begin
        // Stop in FAULT with the state that timed out and, for calibration, the slicer being retried
        state        <= STATE_FAULT;
        fault_phase  <= state;
        fault_slicer <= cal_slicer;
        scan_waiting <= 1'b0;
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
              travel_sum     <= '0;
              window_level   <= level;
              window_code    <= code;
              steady_windows <= '0;
            end
          end

          // Adapt on scrambled zeros until two windows in a row are steady
          STATE_ACQUIRE: begin
            window_words <= window_words + 8'd1;
            travel       <= travel_next;
            travel_sum   <= travel_sum_next;
            if (window_words == LOCK_WINDOW_LAST) begin
              travel       <= '0;
              travel_sum   <= '0;
              window_level <= level;
              window_code  <= code;
              if (!window_steady) steady_windows <= '0;
              else if (steady_windows + 2'd1 == LOCK_WINDOWS && offset_override) begin
                // Leave the overridden data offset where it is and align at once
                state       <= STATE_ALIGN;
                words       <= '0;
                align_words <= '0;
              end else if (steady_windows + 2'd1 == LOCK_WINDOWS) begin
                state          <= STATE_CENTRE;
                words          <= '0;
                {hold_code, hold_fraction} <= {window_code, 6'd0} + 12'((travel_sum_next + 18'sd2) >>> 2);
                centre_phase   <= CENTRE_HOLD;
                centre_words   <= '0;
                edge_index     <= '0;
                edge_sum       <= '0;
                scan_retries   <= '0;
              end else steady_windows <= steady_windows + 2'd1;
            end
          end

          // Find the eye's edges with the data slicers' offset, the loop held at its mean
          STATE_CENTRE: begin
            centre_words <= centre_words + 8'd1;
            case (centre_phase)
              // Let the loop track again, then average its code over a window
              CENTRE_TRACK: if (centre_words == TRACK_WORDS) begin
                centre_phase <= CENTRE_AVERAGE;
                window_words <= '0;
                travel       <= '0;
                travel_sum   <= '0;
                window_code  <= code;
              end
              CENTRE_AVERAGE: begin
                window_words <= window_words + 8'd1;
                travel       <= travel_next;
                travel_sum   <= travel_sum_next;
                if (window_words == LOCK_WINDOW_LAST) begin
                  {hold_code, hold_fraction} <= {window_code, 6'd0} + 12'((travel_sum_next + 18'sd2) >>> 2);
                  centre_phase <= CENTRE_HOLD;
                  centre_words <= '0;
                end
              end

              // Wait while the loop walks to the held code, at most a code a word, then try the range end
              CENTRE_HOLD: if (centre_words == HOLD_WORDS) begin
                centre_phase        <= CENTRE_SEARCH;
                open_distance       <= '0;
                closed_distance     <= {2{range_distance}};
                probe_distance      <= {2{range_distance}};
                offset_de           <= walk_up ? 7'd127 : 7'd0;
                offset_do           <= walk_up ? 7'd127 : 7'd0;
                scan_waiting        <= 1'b1;
                scan_request_toggle <= ~scan_request_toggle;
              end

              CENTRE_SEARCH: if (scan_done) begin
                if (scan_restart) begin
                  // Start again where an edge lies beyond the range or a pair is too narrow
                  if (scan_retries != 8'hFF) scan_retries <= scan_retries + 8'd1;
                  centre_phase <= CENTRE_TRACK;
                  centre_words <= '0;
                  edge_index   <= '0;
                  edge_sum     <= '0;
                  scan_waiting <= 1'b0;
                  offset_de    <= OFFSET_ZERO_CODE;
                  offset_do    <= OFFSET_ZERO_CODE;
                end else if (!edges_found) begin
                  open_distance       <= open_next;
                  closed_distance     <= closed_next;
                  probe_distance      <= probe_next;
                  offset_de           <= probe_code[0];
                  offset_do           <= probe_code[1];
                  scan_request_toggle <= ~scan_request_toggle;
                end else begin
                  // Take the edges, then hold again for the next ones, or set each offset to its centre
                  edge_sum     <= {edge_sum[1] + {2'b0, found_edge[1]}, edge_sum[0] + {2'b0, found_edge[0]}};
                  edge_index   <= edge_index + 2'd1;
                  scan_waiting <= 1'b0;
                  centre_phase <= CENTRE_TRACK;
                  centre_words <= '0;
                  if (edge_index == 2'd0) {first_edges[20:14], first_edges[6:0]} <= {found_edge[1], found_edge[0]};
                  if (edge_index == 2'd1) {first_edges[27:21], first_edges[13:7]} <= {found_edge[1], found_edge[0]};
                  if (!edge_index[0]) pair_edge <= found_edge;
                  offset_de <= edge_index == 2'd3 ? centre_code[0] : OFFSET_ZERO_CODE;
                  offset_do <= edge_index == 2'd3 ? centre_code[1] : OFFSET_ZERO_CODE;
                  if (edge_index == 2'd3) begin
                    state       <= STATE_ALIGN;
                    words       <= '0;
                    align_words <= '0;
                  end
                end
              end
              default: ;
            endcase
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
