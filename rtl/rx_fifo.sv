// Receive FIFO from rclk_125 to clk_word

module rx_fifo #(
    parameter int WIDTH = 20
) (
    input  logic             rclk_125,
    input  logic             rst_recovered_n,
    input  logic [WIDTH-1:0] write_data,
    input  logic             clk_word,
    input  logic             rst_word_n,
    input  logic             run,
    output logic [WIDTH-1:0] read_data,
    output logic             read_strobe,
    output logic             error
);

  logic [WIDTH-1:0] memory [4];
  logic [2:0] write_pointer, write_gray, write_gray_synced, write_synced;
  logic [2:0] read_pointer, occupancy;
  logic       started;

  // Write one entry every rclk_125 cycle
  always_ff @(posedge rclk_125 or negedge rst_recovered_n) begin
    if (!rst_recovered_n) begin
      for (int i = 0; i < 4; i++) memory[i] <= '0;
      write_pointer <= '0;
      write_gray    <= '0;
    end else begin
      memory[write_pointer[1:0]] <= write_data;
      write_pointer <= write_pointer + 3'd1;
      write_gray    <= (write_pointer + 3'd1) ^ ((write_pointer + 3'd1) >> 1);
    end
  end

  sync_bits #(.WIDTH(3)) write_sync (
      .clk  (clk_word),
      .rst_n(rst_word_n),
      .in   (write_gray),
      .out  (write_gray_synced)
  );

  assign write_synced = {write_gray_synced[2], write_gray_synced[2] ^ write_gray_synced[1],
                         write_gray_synced[2] ^ write_gray_synced[1] ^ write_gray_synced[0]};
  assign occupancy = write_synced - read_pointer;

  // Read one entry a word once entries arrive
  // Both clocks run at one frequency, so the reader settles at the synchroniser's depth behind
  // the writer. A reader three entries behind skips one, because the writer is about to
  // overwrite it; both that and an empty FIFO after the start set the error flag.
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      read_pointer <= '0;
      read_data    <= '0;
      read_strobe  <= 1'b0;
      started      <= 1'b0;
      error        <= 1'b0;
    end else if (!run) begin
      read_pointer <= write_synced;
      read_strobe  <= 1'b0;
      started      <= 1'b0;
      error        <= 1'b0;
    end else if (occupancy >= 3'd3) begin
      read_data    <= memory[read_pointer[1:0] + 2'd1];
      read_pointer <= read_pointer + 3'd2;
      read_strobe  <= 1'b1;
      error        <= 1'b1;
    end else if (occupancy != 3'd0) begin
      read_data    <= memory[read_pointer[1:0]];
      read_pointer <= read_pointer + 3'd1;
      read_strobe  <= 1'b1;
      started      <= 1'b1;
      error        <= 1'b0;
    end else begin
      read_strobe <= 1'b0;
      error       <= started;
    end
  end

endmodule
