// PRBS7 and PRBS31 test pattern generator

module prbs_generator
  import lastrack_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        advance,
    input  logic        long_sequence,
    output logic [15:0] word
);

  logic [30:0] history;
  // The extended history's oldest 16 bits fall out of the register by design
  /* verilator lint_off UNUSEDSIGNAL */
  logic [46:0] extended;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        stuck;

  assign extended = prbs_extend(history, long_sequence);
  assign word     = extended[46:31];

  // Reseed a history whose taps are all zero, as after a switch from PRBS31 to PRBS7
  assign stuck = long_sequence ? (history == '0) : (history[30:24] == '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) history <= PRBS_SEED;
    else if (stuck) history <= PRBS_SEED;
    else if (advance) history <= extended[46:16];
  end

endmodule
