// Register block

module register_block
  import lastrack_pkg::*;
(
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    // Control and settings
    output logic [15:0] control,
    output logic [5:0]  pi_override_code,
    output logic [19:0] trim_override,
    output logic [5:0]  level_override_code,
    output logic [13:0] offset_override,
    output logic [3:0]  proportional_gain,
    output logic [2:0]  integral_gain,
    output logic [1:0]  decimation,
    output logic [3:0]  detector_bias,
    output logic [15:0] timeout_cal,
    output logic [15:0] timeout_acquire,
    output logic [15:0] timeout_centre,
    output logic [15:0] timeout_align,
    output logic        clear_errors,

    // Status
    input  logic [2:0]  state,
    input  logic        in_idle,
    input  logic [2:0]  fault_phase,
    input  logic [1:0]  fault_slicer,
    input  logic        level_full,
    input  logic        slip,
    input  logic        fifo_error,
    input  logic        learned,
    input  logic [3:0]  boundary,
    input  logic [3:0]  learned_shift,
    input  logic [5:0]  pi_code,
    input  logic [19:0] trims,
    input  logic [5:0]  level,
    input  logic [13:0] offsets,
    input  logic [27:0] first_edges,
    input  logic [7:0]  scan_retries,
    input  logic [15:0] error_count,
    input  logic [15:0] wake_count,
    input  logic [15:0] burst_count,
    input  logic        cal_finished,
    input  logic [1:0]  cal_slicer,
    input  logic [7:0]  cal_retries,
    input  logic [2:0]  idle_state
);

  localparam logic [15:0] LOOP_GAINS_RESET      = 16'h0113;
  localparam logic [15:0] LOOP_GAINS_MASK       = 16'hF37F;
  localparam logic [15:0] TIMEOUT_CAL_RESET     = 16'd4096;
  localparam logic [15:0] TIMEOUT_ACQUIRE_RESET = 16'd16384;
  localparam logic [15:0] TIMEOUT_CENTRE_RESET  = 16'd16384;
  localparam logic [15:0] TIMEOUT_ALIGN_RESET   = 16'd1024;

  logic [15:0] loop_gains;
  logic level_full_seen, slip_seen, fifo_error_seen;
  logic [15:0] status;

  assign proportional_gain = loop_gains[3:0];
  assign integral_gain     = loop_gains[6:4];
  assign decimation        = loop_gains[9:8];
  assign detector_bias     = loop_gains[15:12];

  assign status = {boundary, fifo_error_seen, slip_seen, level_full_seen,
                   fault_slicer, fault_phase, in_idle, state};

  // Write settings and clear sticky flags by writing ones to STATUS
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      control             <= CONTROL_RESET;
      pi_override_code    <= '0;
      trim_override       <= {4{5'd16}};
      level_override_code <= '0;
      offset_override     <= {2{OFFSET_ZERO_CODE}};
      loop_gains          <= LOOP_GAINS_RESET;
      timeout_cal         <= TIMEOUT_CAL_RESET;
      timeout_acquire     <= TIMEOUT_ACQUIRE_RESET;
      timeout_centre      <= TIMEOUT_CENTRE_RESET;
      timeout_align       <= TIMEOUT_ALIGN_RESET;
      clear_errors        <= 1'b0;
      level_full_seen     <= 1'b0;
      slip_seen           <= 1'b0;
      fifo_error_seen     <= 1'b0;
    end else begin
      clear_errors <= reg_write && reg_addr == ADDR_ERROR_COUNT;
      if (level_full) level_full_seen <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[9]) level_full_seen <= 1'b0;
      if (slip) slip_seen <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[10]) slip_seen <= 1'b0;
      if (fifo_error) fifo_error_seen <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[11]) fifo_error_seen <= 1'b0;

      if (reg_write) begin
        case (reg_addr)
          ADDR_CONTROL:         control <= reg_wdata;
          ADDR_PI_CODE:         pi_override_code <= reg_wdata[5:0];
          ADDR_TRIM_DE:         trim_override[4:0] <= reg_wdata[4:0];
          ADDR_TRIM_DO:         trim_override[9:5] <= reg_wdata[4:0];
          ADDR_TRIM_EE:         trim_override[14:10] <= reg_wdata[4:0];
          ADDR_TRIM_EO:         trim_override[19:15] <= reg_wdata[4:0];
          ADDR_LEVEL:           level_override_code <= reg_wdata[5:0];
          ADDR_LOOP_GAINS:      loop_gains <= reg_wdata & LOOP_GAINS_MASK;
          ADDR_TIMEOUT_CAL:     timeout_cal <= reg_wdata;
          ADDR_TIMEOUT_ACQUIRE: timeout_acquire <= reg_wdata;
          ADDR_TIMEOUT_ALIGN:   timeout_align <= reg_wdata;
          ADDR_DATA_OFFSET:     offset_override <= {reg_wdata[14:8], reg_wdata[6:0]};
          ADDR_TIMEOUT_CENTRE:  timeout_centre <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // Read
  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:         reg_rdata = control;
      ADDR_STATUS:          reg_rdata = status;
      ADDR_PI_CODE:         reg_rdata = {10'b0, pi_code};
      ADDR_TRIM_DE:         reg_rdata = {11'b0, trims[4:0]};
      ADDR_TRIM_DO:         reg_rdata = {11'b0, trims[9:5]};
      ADDR_TRIM_EE:         reg_rdata = {11'b0, trims[14:10]};
      ADDR_TRIM_EO:         reg_rdata = {11'b0, trims[19:15]};
      ADDR_LEVEL:           reg_rdata = {10'b0, level};
      ADDR_LOOP_GAINS:      reg_rdata = loop_gains;
      ADDR_ERROR_COUNT:     reg_rdata = error_count;
      ADDR_TIMEOUT_CAL:     reg_rdata = timeout_cal;
      ADDR_TIMEOUT_ACQUIRE: reg_rdata = timeout_acquire;
      ADDR_TIMEOUT_ALIGN:   reg_rdata = timeout_align;
      ADDR_WAKE:            reg_rdata = {7'b0, learned, learned_shift, boundary};
      ADDR_WAKE_COUNT:      reg_rdata = wake_count;
      ADDR_BURST_COUNT:     reg_rdata = burst_count;
      ADDR_CAL_STATUS:      reg_rdata = {cal_retries, 5'b0, cal_finished, cal_slicer};
      ADDR_IDLE_STATUS:     reg_rdata = {13'b0, idle_state};
      ADDR_DATA_OFFSET:     reg_rdata = {1'b0, offsets[13:7], 1'b0, offsets[6:0]};
      ADDR_TIMEOUT_CENTRE:  reg_rdata = timeout_centre;
      ADDR_CENTRE:          reg_rdata = {scan_retries > 8'd3 ? 2'd3 : scan_retries[1:0], first_edges[13:0]};
      ADDR_CENTRE_ODD:      reg_rdata = {2'b0, first_edges[27:14]};
      default:              reg_rdata = '0;
    endcase
  end

endmodule
