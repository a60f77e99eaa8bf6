// Receive gearbox and marker search

module rx_gearbox
  import lastrack_pkg::*;
(
    input  logic        rclk_250,
    input  logic        rclk_125,
    input  logic        rst_n,
    input  logic [3:0]  rx_de,
    input  logic [3:0]  rx_do,
    input  logic [3:0]  rx_ee,
    input  logic [3:0]  rx_eo,
    input  logic        search_toggle,
    output logic [7:0]  group_data,
    output logic [7:0]  group_error,
    output logic [1:0]  older_tail_data,
    output logic [1:0]  older_tail_error,
    output logic [15:0] data_word,
    output logic [15:0] error_word,
    output logic [1:0]  entry_kind,
    output logic [1:0]  entry_mode,
    output logic [15:0] entry_payload
);

  logic [7:0]  second_data, second_error;
  logic [7:0]  older_data, older_error;
  logic [15:0] older_word, oldest_word;
  logic [47:0] history;
  logic [15:0] found;
  logic [3:0]  found_offset;
  logic [1:0]  found_mode;
  logic [3:0]  boundary;
  logic        framed;
  logic        searching;
  logic        toggle_seen;

  // Interleave the even and odd slicers into time order
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      second_data[2 * k]      = rx_de[k];
      second_data[2 * k + 1]  = rx_do[k];
      second_error[2 * k]     = rx_ee[k];
      second_error[2 * k + 1] = rx_eo[k];
    end
  end

  // Capture each group of eight on rclk_250
  always_ff @(posedge rclk_250 or negedge rst_n) begin
    if (!rst_n) begin
      group_data  <= '0;
      group_error <= '0;
      older_data  <= '0;
      older_error <= '0;
    end else begin
      group_data  <= second_data;
      group_error <= second_error;
      older_data  <= group_data;
      older_error <= group_error;
    end
  end

  assign older_tail_data  = older_data[7:6];
  assign older_tail_error = older_error[7:6];

  // Take a word on each rclk_125 edge from the two groups captured before it
  // The word ends half a word before the edge, which leaves the timing loop its latency budget.
  always_ff @(posedge rclk_125 or negedge rst_n) begin
    if (!rst_n) begin
      data_word   <= '0;
      error_word  <= '0;
      older_word  <= '0;
      oldest_word <= '0;
    end else begin
      data_word   <= {group_data, older_data};
      error_word  <= {group_error, older_error};
      older_word  <= data_word;
      oldest_word <= older_word;
    end
  end

  assign history = {data_word, older_word, oldest_word};

  // Search the marker pair at all 16 bit offsets
  always_comb begin
    for (int offset = 0; offset < 16; offset++) begin
      logic [15:0] first_marker, second_marker;
      first_marker  = history[offset +: 16];
      second_marker = history[offset + 16 +: 16];
      found[offset] = first_marker == MARKER0 && second_marker[15:4] == MARKER1_HIGH &&
                      (second_marker[3:0] == MARKER_USER || second_marker[3:0] == MARKER_PRBS7 ||
                       second_marker[3:0] == MARKER_PRBS31);
    end
    found_offset = '0;
    for (int offset = 15; offset >= 0; offset--)
      if (found[offset]) found_offset = offset[3:0];
  end

  always_comb begin
    case (history[found_offset + 16 +: 4])
      MARKER_PRBS7:  found_mode = MODE_PRBS7;
      MARKER_PRBS31: found_mode = MODE_PRBS31;
      default:       found_mode = MODE_USER;
    endcase
  end

  // Describe this word for the FIFO
  // On the word that completes the marker, the payload carries the offset found.
  always_comb begin
    entry_mode = found_mode;
    if (searching && |found) begin
      entry_kind    = KIND_MARKER;
      entry_payload = {12'b0, found_offset};
    end else if (framed) begin
      entry_kind    = KIND_DATA;
      entry_payload = history[boundary + 16 +: 16];
    end else begin
      entry_kind    = KIND_NONE;
      entry_payload = history[boundary + 16 +: 16];
    end
  end

  // Unframe on each search request and frame again at the marker
  always_ff @(posedge rclk_125 or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      searching   <= 1'b0;
      framed      <= 1'b0;
      boundary    <= '0;
    end else begin
      toggle_seen <= search_toggle;
      if (search_toggle != toggle_seen) begin
        searching <= 1'b1;
        framed    <= 1'b0;
      end else if (searching && |found) begin
        searching <= 1'b0;
        framed    <= 1'b1;
        boundary  <= found_offset;
      end
    end
  end

endmodule
