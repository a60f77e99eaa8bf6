// Reset test of lastrack_logic

`timescale 1ns / 1ps

module reset_tb;

  localparam int WORDS_AFTER_RELEASE = 3000;

  logic        clk_word = 1'b0, clk_250 = 1'b0, rclk_250 = 1'b0, rclk_125 = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] tx_word = 16'h0000;
  logic        idle_req = 1'b0;
  logic [4:0]  reg_addr = 5'd0;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_write = 1'b0;
  logic [3:0]  rx_de = 4'h0, rx_do = 4'h0, rx_ee = 4'h0, rx_eo = 4'h0;

  logic        tx_ready, rx_valid, fwd_en, sst_park, sst_mid, bias_en, rxck_en, pi_park, pi_sign_i, pi_sign_q;
  logic [15:0] rx_word, reg_rdata, pi_w;
  logic [3:0]  tx_even, tx_odd;
  logic [4:0]  trim_de, trim_do, trim_ee, trim_eo;
  logic [5:0]  level;
  logic [6:0]  offset_de, offset_do;

  lastrack_logic dut (.*);

  // Clocks: clk_word and clk_250 rise together, the recovered pair runs at its own phase
  always #2 clk_250 = ~clk_250;
  always @(posedge clk_250) clk_word <= ~clk_word;
  initial begin
    #1.3;
    forever #2 rclk_250 = ~rclk_250;
  end
  always @(posedge rclk_250) rclk_125 <= ~rclk_125;

  // Decisions from a PRBS, launched on rclk_250 falling
  logic [14:0] pattern = 15'h1234;
  always @(negedge rclk_250) begin
    pattern <= {pattern[13:0], pattern[14] ^ pattern[13]};
    {rx_eo, rx_ee, rx_do, rx_de} <= {pattern, pattern[14]};
  end

  // Count unknown output bits
  logic [105:0] outputs;
  assign outputs = {tx_ready, rx_word, rx_valid, reg_rdata, tx_even, tx_odd, fwd_en, sst_park, sst_mid, bias_en,
                    rxck_en, pi_park, pi_w, pi_sign_i, pi_sign_q, trim_de, trim_do, trim_ee, trim_eo, level,
                    offset_de, offset_do};

  int  unknown = 0;
  bool checking = 1'b0;

  task automatic count_unknown();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
  endtask

  always @(negedge clk_word) if (checking) count_unknown();
  always @(negedge rclk_125) if (checking) count_unknown();

  // Sweep the register addresses so every read path is seen
  always @(negedge clk_word) reg_addr <= reg_addr + 5'd1;

  initial begin
    $display("reset test: asserting rst_n");
    #3 rst_n = 1'b0;
    repeat (4) @(posedge clk_word);
    #1 rst_n = 1'b1;
    checking = 1'b1;
    $display("reset test: released, checking every output bit for %0d word clocks", WORDS_AFTER_RELEASE);
    repeat (WORDS_AFTER_RELEASE) @(posedge clk_word);
    $display("reset test: sequencer state %0d after the run", dut.state);
    $display("reset_x = %0d", unknown);
    if (unknown != 0) $fatal(1, "reset test: unknown output bits seen");
    $finish;
  end

endmodule
