// Shared constants of the logic

package lastrack_pkg;

  // Register addresses
  localparam logic [4:0] ADDR_CONTROL         = 5'h00;
  localparam logic [4:0] ADDR_STATUS          = 5'h01;
  localparam logic [4:0] ADDR_PI_CODE         = 5'h02;
  localparam logic [4:0] ADDR_TRIM_DE         = 5'h03;
  localparam logic [4:0] ADDR_TRIM_DO         = 5'h04;
  localparam logic [4:0] ADDR_TRIM_EE         = 5'h05;
  localparam logic [4:0] ADDR_TRIM_EO         = 5'h06;
  localparam logic [4:0] ADDR_LEVEL           = 5'h07;
  localparam logic [4:0] ADDR_LOOP_GAINS      = 5'h08;
  localparam logic [4:0] ADDR_ERROR_COUNT     = 5'h09;
  localparam logic [4:0] ADDR_TIMEOUT_CAL     = 5'h0A;
  localparam logic [4:0] ADDR_TIMEOUT_ACQUIRE = 5'h0B;
  localparam logic [4:0] ADDR_TIMEOUT_ALIGN   = 5'h0C;
  localparam logic [4:0] ADDR_WAKE            = 5'h0D;
  localparam logic [4:0] ADDR_WAKE_COUNT      = 5'h0E;
  localparam logic [4:0] ADDR_BURST_COUNT     = 5'h0F;
  localparam logic [4:0] ADDR_CAL_STATUS      = 5'h10;
  localparam logic [4:0] ADDR_IDLE_STATUS     = 5'h11;
  localparam logic [4:0] ADDR_DATA_OFFSET     = 5'h12;
  localparam logic [4:0] ADDR_TIMEOUT_CENTRE  = 5'h13;
  localparam logic [4:0] ADDR_CENTRE          = 5'h14;
  localparam logic [4:0] ADDR_CENTRE_ODD      = 5'h15;

  // CONTROL fields and reset value
  localparam int CONTROL_LOOP_ENABLE     = 2;
  localparam int CONTROL_LEVEL_ENABLE    = 3;
  localparam int CONTROL_PI_OVERRIDE     = 4;
  localparam int CONTROL_LEVEL_OVERRIDE  = 5;
  localparam int CONTROL_TRIM_OVERRIDE   = 6;
  localparam int CONTROL_RUN             = 7;
  localparam int CONTROL_BURST_ENABLE    = 8;
  localparam int CONTROL_OFFSET_OVERRIDE = 9;
  localparam logic [15:0] CONTROL_RESET  = 16'h018C;

  // Modes
  localparam logic [1:0] MODE_USER   = 2'd0;
  localparam logic [1:0] MODE_PRBS7  = 2'd1;
  localparam logic [1:0] MODE_PRBS31 = 2'd2;

  // Sequencer states, in bring-up order; a fault records the state that timed out
  localparam logic [2:0] STATE_RESET      = 3'd0;
  localparam logic [2:0] STATE_BIAS       = 3'd1;
  localparam logic [2:0] STATE_OFFSET_CAL = 3'd2;
  localparam logic [2:0] STATE_ACQUIRE    = 3'd3;
  localparam logic [2:0] STATE_CENTRE     = 3'd4;
  localparam logic [2:0] STATE_ALIGN      = 3'd5;
  localparam logic [2:0] STATE_READY      = 3'd6;
  localparam logic [2:0] STATE_FAULT      = 3'd7;

  // Data slicers' clock offset: the code at which they sample with the error slicers
  localparam logic [6:0] OFFSET_ZERO_CODE = 7'd64;

  // Word sources of the transmitter
  localparam logic [2:0] SOURCE_ZEROS   = 3'd0;
  localparam logic [2:0] SOURCE_FILL    = 3'd1;
  localparam logic [2:0] SOURCE_USER    = 3'd2;
  localparam logic [2:0] SOURCE_TEST    = 3'd3;
  localparam logic [2:0] SOURCE_MARKER0 = 3'd4;
  localparam logic [2:0] SOURCE_MARKER1 = 3'd5;

  // Kinds of receive FIFO entries
  localparam logic [1:0] KIND_NONE   = 2'd0;
  localparam logic [1:0] KIND_MARKER = 2'd1;
  localparam logic [1:0] KIND_DATA   = 2'd2;

  // Marker words
  // The 32-bit pair has no border with itself or the other mode variants, so no window
  // shifted by 1 to 31 bits can match, and no 32-bit window of PRBS7 equals it.
  localparam logic [15:0] MARKER0      = 16'h52E6;
  localparam logic [11:0] MARKER1_HIGH = 12'hF2A;
  localparam logic [3:0]  MARKER_USER   = 4'h5;
  localparam logic [3:0]  MARKER_PRBS7  = 4'hA;
  localparam logic [3:0]  MARKER_PRBS31 = 4'h3;

  // Scrambler and test pattern seed
  localparam logic [30:0] PRBS_SEED = '1;

  // Extend a PRBS history by 16 bits
  // Bit 0 of the history is the oldest. PRBS31 is x^31 + x^28 + 1, PRBS7 is x^7 + x^6 + 1.
  function automatic logic [46:0] prbs_extend(input logic [30:0] history, input logic long_sequence);
    logic [46:0] sequence_bits;
    sequence_bits = {16'b0, history};
    for (int i = 0; i < 16; i++) begin
      if (long_sequence)
        sequence_bits[31 + i] = sequence_bits[i] ^ sequence_bits[i + 3];
      else
        sequence_bits[31 + i] = sequence_bits[24 + i] ^ sequence_bits[25 + i];
    end
    return sequence_bits;
  endfunction

  function automatic logic [3:0] marker_code(input logic [1:0] mode);
    case (mode)
      MODE_PRBS7:  return MARKER_PRBS7;
      MODE_PRBS31: return MARKER_PRBS31;
      default:     return MARKER_USER;
    endcase
  endfunction

  // Count ones with a balanced tree of adders
  function automatic logic [3:0] popcount8(input logic [7:0] value);
    logic [1:0] pairs [4];
    logic [2:0] quads [2];
    for (int i = 0; i < 4; i++) pairs[i] = {1'b0, value[2 * i]} + {1'b0, value[2 * i + 1]};
    for (int i = 0; i < 2; i++) quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    return {1'b0, quads[0]} + {1'b0, quads[1]};
  endfunction

  // Count ones of seven bits with a carry-save tree, kept as gates so the count stays shallow
  function automatic logic [1:0] full_add(input logic a, input logic b, input logic c);
    return {(a & b) | (b & c) | (a & c), a ^ b ^ c};
  endfunction

  function automatic logic [2:0] ones7(input logic [6:0] value);
    logic [1:0] first, second, third, fourth;
    first  = full_add(value[0], value[1], value[2]);
    second = full_add(value[3], value[4], value[5]);
    third  = full_add(first[0], second[0], value[6]);
    fourth = full_add(first[1], second[1], third[1]);
    return {fourth, third[0]};
  endfunction

  function automatic logic [4:0] popcount16(input logic [15:0] value);
    return {1'b0, popcount8(value[7:0])} + {1'b0, popcount8(value[15:8])};
  endfunction

  function automatic logic [5:0] gray_from_binary(input logic [5:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [5:0] binary_from_gray(input logic [5:0] value);
    logic [5:0] binary;
    binary[5] = value[5];
    for (int i = 4; i >= 0; i--) binary[i] = binary[i + 1] ^ value[i];
    return binary;
  endfunction

endpackage
