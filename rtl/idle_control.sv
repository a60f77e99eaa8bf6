// Idle entry, wake and tracking bursts

module idle_control
  import lastrack_pkg::*;
(
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        ready,
    input  logic        idle_req,
    input  logic [1:0]  mode,
    input  logic        burst_enable,
    input  logic        delivered,
    input  logic        freeze_acknowledged,
    input  logic        sequencer_search,
    input  logic [2:0]  sequencer_source,
    input  logic        sequencer_bias_en,
    input  logic        sequencer_sst_park,
    input  logic        sequencer_sst_mid,
    input  logic        sequencer_fwd_en,
    input  logic        sequencer_pi_park,
    input  logic        sequencer_rxck_en,
    output logic [2:0]  source,
    output logic        tx_ready,
    output logic        freeze,
    output logic        search_toggle,
    output logic        fifo_run,
    output logic        restart,
    output logic        bias_en,
    output logic        sst_park,
    output logic        sst_mid,
    output logic        fwd_en,
    output logic        pi_park,
    output logic        rxck_en,
    output logic [2:0]  idle_state,
    output logic        in_idle,
    output logic [15:0] wake_count,
    output logic [15:0] burst_count
);

  localparam logic [2:0] RUN     = 3'd0;
  localparam logic [2:0] REFRAME = 3'd1;
  localparam logic [2:0] DRAIN   = 3'd2;
  localparam logic [2:0] HOLD    = 3'd3;
  localparam logic [2:0] CLOSE   = 3'd4;
  localparam logic [2:0] IDLE    = 3'd5;
  localparam logic [2:0] WAKE    = 3'd6;

  localparam logic [7:0]  DRAIN_LIMIT      = 8'd64;
  localparam logic [7:0]  HOLD_LIMIT       = 8'd16;
  localparam logic [11:0] BURST_INTERVAL   = 12'd4000;
  localparam logic [7:0]  WAKE_FILL_WORDS  = 8'd12;
  localparam logic [7:0]  BURST_FILL_WORDS = 8'd64;

  logic [2:0]  state;
  logic [7:0]  step;
  logic [11:0] idle_words;
  logic        burst;
  logic [1:0]  announced_mode;
  logic [7:0]  marker_step;
  logic [2:0]  run_source;

  assign idle_state  = state;
  assign in_idle     = ready && state != RUN && state != REFRAME;
  assign marker_step = 8'd20 + (burst ? BURST_FILL_WORDS : WAKE_FILL_WORDS);
  assign run_source  = mode == MODE_USER ? SOURCE_USER : SOURCE_TEST;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      state              <= RUN;
      step               <= '0;
      idle_words         <= '0;
      burst              <= 1'b0;
      announced_mode     <= MODE_USER;
      source             <= SOURCE_ZEROS;
      tx_ready           <= 1'b0;
      freeze             <= 1'b0;
      search_toggle      <= 1'b0;
      fifo_run           <= 1'b0;
      restart            <= 1'b0;
      bias_en            <= 1'b0;
      sst_park           <= 1'b1;
      sst_mid            <= 1'b0;
      fwd_en             <= 1'b0;
      pi_park            <= 1'b1;
      rxck_en            <= 1'b0;
      wake_count         <= '0;
      burst_count        <= '0;
    end else begin
      restart <= 1'b0;
      if (step != 8'hFF) step <= step + 8'd1;
      if (source == SOURCE_MARKER1) announced_mode <= mode;

      if (!ready) begin
        // Follow the sequencer until the link is up
        state    <= RUN;
        source   <= sequencer_source;
        tx_ready <= 1'b0;
        freeze   <= 1'b0;
        fifo_run <= sequencer_rxck_en;
        bias_en  <= sequencer_bias_en;
        sst_park <= sequencer_sst_park;
        sst_mid  <= sequencer_sst_mid;
        fwd_en   <= sequencer_fwd_en;
        pi_park  <= sequencer_pi_park;
        rxck_en  <= sequencer_rxck_en;
        if (sequencer_search) search_toggle <= ~search_toggle;
      end else begin
        case (state)
          // Send user words or the test pattern; a new mode is announced by a marker
          RUN: begin
            if (idle_req) begin
              state    <= DRAIN;
              step     <= '0;
              source   <= SOURCE_FILL;
              tx_ready <= 1'b0;
            end else if (mode != announced_mode) begin
              state         <= REFRAME;
              step          <= '0;
              source        <= SOURCE_FILL;
              tx_ready      <= 1'b0;
              search_toggle <= ~search_toggle;
            end else begin
              source   <= run_source;
              tx_ready <= run_source == SOURCE_USER;
            end
          end

          // Deliver the old frame's user words, then send the marker of the new mode
          REFRAME: begin
            if (source == SOURCE_MARKER1) begin
              state    <= RUN;
              source   <= run_source;
              tx_ready <= run_source == SOURCE_USER;
            end else if (source == SOURCE_MARKER0) begin
              source <= SOURCE_MARKER1;
            end else if (step >= 8'd7 && (delivered || step == DRAIN_LIMIT)) begin
              source <= SOURCE_MARKER0;
            end
          end

          // Keep the clock running until the last word has left the FIFO
          DRAIN: begin
            if (delivered || step == DRAIN_LIMIT) begin
              state         <= HOLD;
              step          <= '0;
              freeze        <= 1'b1;
              search_toggle <= ~search_toggle;
            end
          end

          HOLD: begin
            if (freeze_acknowledged || step == HOLD_LIMIT) begin
              state    <= CLOSE;
              step     <= '0;
              rxck_en  <= 1'b0;
              fifo_run <= 1'b0;
            end
          end

          // Close the gate while the clock runs, park the interpolator, stop the clock, park the lines
          CLOSE: begin
            if (step == 8'd1) pi_park <= 1'b1;
            if (step == 8'd3) begin
              fwd_en <= 1'b0;
              source <= SOURCE_ZEROS;
            end
            if (step == 8'd4) begin
              bias_en    <= 1'b0;
              sst_park   <= 1'b1;
              state      <= IDLE;
              idle_words <= '0;
            end
          end

          IDLE: begin
            idle_words <= idle_words + 12'd1;
            if (!idle_req || (burst_enable && idle_words == BURST_INTERVAL - 12'd1)) begin
              state    <= WAKE;
              step     <= '0;
              burst    <= idle_req;
              bias_en  <= 1'b1;
              sst_park <= 1'b0;
              freeze   <= 1'b0;
              if (idle_req) burst_count <= burst_count + 16'd1;
              else wake_count <= wake_count + 16'd1;
            end
          end

          // Follow the wake steps; a burst ends in a marker and goes back to idle
          WAKE: begin
            if (step == 8'd12) fwd_en <= 1'b1;
            if (step == 8'd18) pi_park <= 1'b0;
            if (step == 8'd19) begin
              rxck_en  <= 1'b1;
              fifo_run <= 1'b1;
              restart  <= 1'b1;
            end
            if (step == 8'd20) source <= SOURCE_FILL;
            if (step == marker_step) source <= SOURCE_MARKER0;
            if (step == marker_step + 8'd1) source <= SOURCE_MARKER1;
            if (step == marker_step + 8'd2) begin
              if (idle_req) begin
                state  <= DRAIN;
                step   <= '0;
                source <= SOURCE_FILL;
              end else begin
                state    <= RUN;
                source   <= run_source;
                tx_ready <= run_source == SOURCE_USER;
              end
            end
          end

          default: state <= RUN;
        endcase
      end
    end
  end

endmodule
