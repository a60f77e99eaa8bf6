// Received word delivery, descrambling and wake boundary check

module rx_deframer
  import lastrack_pkg::*;
(
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [19:0] entry,
    input  logic        entry_strobe,
    input  logic        word_taken,
    input  logic        marker_sent,
    input  logic        restart,
    input  logic        forget,
    input  logic [5:0]  code,
    input  logic        clear_errors,
    output logic [15:0] rx_word,
    output logic        rx_valid,
    output logic        marker_seen,
    output logic        delivered,
    output logic        slip,
    output logic [3:0]  boundary,
    output logic [3:0]  learned_shift,
    output logic        learned,
    output logic [15:0] error_count
);

  localparam logic [5:0] SAME_CODE_SPAN = 6'd8;
  localparam logic [3:0] MOVED_CODE_ALLOWANCE = 4'd2;

  logic [1:0]  kind;
  logic [1:0]  entry_mode;
  logic [15:0] payload;
  logic [1:0]  rx_mode;
  logic [30:0] descrambler;
  // The extended history's oldest 16 bits fall out of the register by design
  /* verilator lint_off UNUSEDSIGNAL */
  logic [46:0] descrambler_next;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0]  pending, sent_since_marker;
  logic [7:0]  fill_ahead, index;
  logic        counting_fill, current;
  logic        restart_pending;
  logic        have_boundary;
  logic [5:0]  learned_code;
  logic [3:0]  shift, departure, allowance;
  logic [5:0]  code_distance;
  logic        is_marker, is_data, user_word;

  assign {kind, entry_mode, payload} = entry;
  assign is_marker = entry_strobe && kind == KIND_MARKER;
  assign is_data   = entry_strobe && kind == KIND_DATA;
  assign user_word = is_data && current && rx_mode == MODE_USER && index >= fill_ahead && pending != 8'd0;
  assign descrambler_next = prbs_extend(descrambler, 1'b1);
  assign delivered = current && pending == 8'd0;

  // Compare this wake's boundary move with the move learned at the first wake
  // The allowance opens to one clk_pi edge (2 bits) once the code has moved more than a
  // quarter period since learning, because the gate's first pulse may then fall one edge apart.
  assign shift = payload[3:0] - boundary;
  always_comb begin
    departure = shift - learned_shift;
    if (departure > 4'd8) departure = 4'd0 - departure;
    code_distance = code - learned_code;
    if (code_distance > 6'd32) code_distance = 6'd0 - code_distance;
    allowance = code_distance <= SAME_CODE_SPAN ? 4'd0 : MOVED_CODE_ALLOWANCE;
  end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      rx_word           <= '0;
      rx_valid          <= 1'b0;
      marker_seen       <= 1'b0;
      rx_mode           <= MODE_USER;
      descrambler       <= PRBS_SEED;
      pending           <= '0;
      sent_since_marker <= '0;
      fill_ahead        <= '0;
      counting_fill     <= 1'b0;
      index             <= '0;
      current           <= 1'b0;
      restart_pending   <= 1'b0;
      have_boundary     <= 1'b0;
      boundary          <= '0;
      learned_shift     <= '0;
      learned           <= 1'b0;
      learned_code      <= '0;
      slip              <= 1'b0;
    end else begin
      marker_seen <= is_marker;
      rx_valid    <= user_word;
      slip        <= 1'b0;

      // Count the words sent after the marker ahead of the first user word
      if (marker_sent) begin
        sent_since_marker <= '0;
        fill_ahead        <= '0;
        counting_fill     <= 1'b1;
      end else begin
        if (word_taken && sent_since_marker != 8'hFF) sent_since_marker <= sent_since_marker + 8'd1;
        if (counting_fill && word_taken) counting_fill <= 1'b0;
        else if (counting_fill && fill_ahead != 8'hFF) fill_ahead <= fill_ahead + 8'd1;
      end

      // Count user words sent and not yet delivered, once the read side has reached the marker
      // Words taken before that wait in sent_since_marker, so the tail of the previous frame
      // is never taken for user words.
      if (marker_sent) current <= 1'b0;
      else if (is_marker) current <= 1'b1;
      if (is_marker) begin
        pending <= sent_since_marker + {7'b0, word_taken};
        index   <= '0;
      end else begin
        if (word_taken && current && !user_word) pending <= pending + 8'd1;
        else if (!word_taken && user_word) pending <= pending - 8'd1;
        if (is_data && index != 8'hFF) index <= index + 8'd1;
      end

      // Descramble user words
      if (is_marker) begin
        descrambler <= PRBS_SEED;
        rx_mode     <= entry_mode;
      end else if (is_data) begin
        descrambler <= descrambler_next[46:16];
        rx_word     <= rx_mode == MODE_USER ? payload ^ descrambler_next[46:31] : payload;
      end

      // Record the boundary at each marker and check it after a restart of the divider
      if (restart) restart_pending <= 1'b1;
      if (forget) begin
        have_boundary   <= 1'b0;
        learned         <= 1'b0;
        restart_pending <= 1'b0;
      end else if (is_marker) begin
        boundary        <= payload[3:0];
        have_boundary   <= 1'b1;
        restart_pending <= restart;
        if (have_boundary && restart_pending) begin
          if (!learned) begin
            learned       <= 1'b1;
            learned_shift <= shift;
            learned_code  <= code;
          end else if (departure > allowance) begin
            slip <= 1'b1;
          end
        end else if (have_boundary && shift != 4'd0) begin
          slip <= 1'b1;
        end
      end
    end
  end

  prbs_checker pattern_checker (
      .clk          (clk_word),
      .rst_n        (rst_n),
      .clear        (clear_errors || (is_marker && entry_mode != rx_mode)),
      .resync       (is_marker),
      .check        (is_data && rx_mode != MODE_USER),
      .long_sequence(rx_mode == MODE_PRBS31),
      .word         (payload),
      .error_count  (error_count)
  );

endmodule
