// Slicer offset calibration

module offset_calibration (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        active,
    input  logic        done_toggle,
    input  logic [6:0]  ones,
    input  logic        override_enable,
    input  logic [19:0] override_trims,
    output logic        request_toggle,
    output logic [1:0]  slicer,
    output logic        finished,
    output logic [7:0]  retries,
    output logic [4:0]  trim_de,
    output logic [4:0]  trim_do,
    output logic [4:0]  trim_ee,
    output logic [4:0]  trim_eo
);

  localparam logic [6:0] MAJORITY     = 7'd33;
  localparam logic [6:0] DENSITY_HIGH = 7'd56;
  localparam logic [6:0] DENSITY_LOW  = 7'd8;

  typedef enum logic [2:0] {
    WAIT_START,
    TRIAL,
    CHECK,
    ROUND,
    COMPLETE
  } step_t;

  step_t      step;
  logic [4:0] code;
  logic [2:0] bit_index;
  logic       waiting;
  logic       done_seen;
  logic       vote_done;
  logic       out_of_range;
  logic [6:0] ones_kept;
  logic [7:0] ones_pair;
  logic [19:0] trims;

  assign vote_done = waiting && done_toggle != done_seen;
  assign out_of_range = (code == 5'd31 && ones >= DENSITY_HIGH) || (code == 5'd0 && ones <= DENSITY_LOW);
  // Take the calibration as done at once while the trims are overridden, since their votes cannot move
  assign finished = step == COMPLETE || override_enable;
  assign ones_pair = {1'b0, ones_kept} + {1'b0, ones};

  // Search each slicer's trim from the MSB with majority votes
  // A slicer that decides 1 at zero input has its threshold below zero, so the trial bit stays.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      step           <= WAIT_START;
      code           <= '0;
      bit_index      <= '0;
      slicer         <= '0;
      waiting        <= 1'b0;
      done_seen      <= 1'b0;
      request_toggle <= 1'b0;
      retries        <= '0;
      ones_kept      <= '0;
      trims          <= '0;
    end else begin
      done_seen <= done_toggle;
      if (!active) begin
        step    <= WAIT_START;
        waiting <= 1'b0;
      end else begin
        case (step)
          WAIT_START: begin
            // Every slicer waits at mid code, so its kickback during a neighbour's search is near its final one
            slicer         <= '0;
            retries        <= '0;
            trims          <= {4{5'b10000}};
            code           <= 5'b10000;
            bit_index      <= 3'd4;
            step           <= TRIAL;
            waiting        <= 1'b1;
            request_toggle <= ~request_toggle;
          end
          TRIAL: if (vote_done) begin
            logic [4:0] kept;
            kept = ones >= MAJORITY ? code : code & ~(5'b1 << bit_index);
            if (bit_index == 3'd0) begin
              code <= kept;
              trims[slicer * 5 +: 5] <= kept;
              step <= CHECK;
            end else begin
              code <= kept | (5'b1 << (bit_index - 3'd1));
              trims[slicer * 5 +: 5] <= kept | (5'b1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
            request_toggle <= ~request_toggle;
          end
          CHECK: if (vote_done) begin
            // Retry a slicer that ends at either end of the range and still fails the density check
            if (out_of_range) begin
              if (retries != 8'hFF) retries <= retries + 8'd1;
              code      <= 5'b10000;
              bit_index <= 3'd4;
              trims[slicer * 5 +: 5] <= 5'b10000;
              step           <= TRIAL;
              request_toggle <= ~request_toggle;
            end else if (code != 5'd31) begin
              // Vote once more at the upper neighbour
              ones_kept <= ones;
              trims[slicer * 5 +: 5] <= code + 5'd1;
              step           <= ROUND;
              request_toggle <= ~request_toggle;
            end else begin
              step <= ROUND;
            end
          end

          // Keep the upper neighbour when the two votes hold more than 64 ones
          // For expected counts, 64 Phi(-t / sigma), the sum exceeds 64 exactly where the threshold at c + 1
          // is nearer zero than the one at c. The 64-decision votes move the code only where the threshold
          // at c + 1 lies within about two noise sigma of zero, so with a step several times the noise most
          // codes keep the truncation. Code 31 has no upper neighbour and is kept.
          ROUND: if (vote_done || code == 5'd31) begin
            if (code != 5'd31 && ones_pair > 8'd64) trims[slicer * 5 +: 5] <= code + 5'd1;
            else trims[slicer * 5 +: 5] <= code;
            if (slicer == 2'd3) begin
              step    <= COMPLETE;
              waiting <= 1'b0;
            end else begin
              slicer    <= slicer + 2'd1;
              code      <= 5'b10000;
              bit_index <= 3'd4;
              trims[(slicer + 2'd1) * 5 +: 5] <= 5'b10000;
              step           <= TRIAL;
              request_toggle <= ~request_toggle;
            end
          end
          default: ;
        endcase
      end
    end
  end

  // Register the trims, or their override values
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      trim_de <= '0;
      trim_do <= '0;
      trim_ee <= '0;
      trim_eo <= '0;
    end else begin
      {trim_eo, trim_ee, trim_do, trim_de} <= override_enable ? override_trims : trims;
    end
  end

endmodule
