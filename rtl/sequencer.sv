// Channel sequencer, from reset through calibration into the event loop.
`timescale 1ns/1ps

module sequencer (
  input  logic         clk,
  input  logic         readout_clk,   // gated, runs only for event readouts
  input  logic         rst_n,
  input  logic         stopped,
  input  logic         line_ready,
  input  logic         all_fired,     // every synchronised comparator high
  input  logic         count_full,
  input  logic [127:0] codes,         // Gray, cell k at [8k +: 8]
  input  logic [15:0]  prefired,
  input  logic         search_busy,
  input  logic         search_more,
  input  logic         calibrated,
  output logic         arm,
  output logic         hold,
  output logic         cal,
  output logic         ref_on,        // VCAL/4 divider
  output logic         ref_low,       // VCAL/4 on the calibration bus
  output logic         ramp_low,
  output logic         ramp_ref,
  output logic         preset,        // capture registers held at 255
  output logic         count_enable,
  output logic         start,         // counting starts at this edge
  output logic         finish,        // conversion ends at this edge
  output logic         search_restart,
  output logic         search_enable,
  output logic         readout_enable,
  output logic         sync_enable,
  output logic         sample_valid,
  output logic [7:0]   sample_code,
  output logic         measured,
  output logic [7:0]   code,
  output logic [3:0]   cell_index,
  output logic         valid
);
  typedef enum logic [3:0] {
    BIAS, SETTLE, PREPARE, CONVERT, READ, DECIDE, REARM, TRACK, ARMED, WINDOW, CLOSE
  } state_t;
  typedef enum logic [1:0] {LOW, GAP, REF, RUN} ramp_phase_t;

  localparam int BIAS_CYCLES   = 256;
  localparam int SETTLE_CYCLES = 32;
  localparam int LOW_CYCLES    = 8;
  localparam int REF_CYCLES    = 32;
  localparam int READY_CYCLES  = 4;
  localparam int WINDOW_CYCLES = 4;

  (* fsm_encoding = "binary" *) state_t state;
  logic [7:0]  timer;
  ramp_phase_t ramp_phase;
  logic [5:0]  ramp_timer;
  logic        ramp_ready;
  logic        ramp_due;         // ready two cycles from now
  logic [4:0]  settle_timer;     // cycles with the gates closed
  logic        settled;
  logic [1:0]  stopped_sync;
  logic [1:0]  ready_sync;
  logic [3:0]  selected_cell;
  logic        selected_valid;
  logic [7:0]  selected_gray;
  logic [7:0]  selected_binary;
  logic [7:0]  selected_code;

  // INPUT SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stopped_sync <= '0;
      ready_sync   <= '0;
    end else begin
      stopped_sync <= {stopped_sync[0], stopped};
      ready_sync   <= {ready_sync[0], line_ready};
    end

  // STEP DECISIONS
  assign ramp_ready     = (ramp_phase == REF) && (ramp_timer >= 6'(REF_CYCLES - 1));
  assign ramp_due       = (ramp_phase == REF) && (ramp_timer >= 6'(REF_CYCLES - 3));
  assign settled        = settle_timer == 5'(SETTLE_CYCLES - 1);
  assign start          = (state == PREPARE) && (timer != 8'd0) && ramp_ready;
  assign finish         = (state == CONVERT) && (all_fired || count_full);
  assign search_restart = (state == BIAS) && (timer == 8'(BIAS_CYCLES - 1));
  assign measured       = (state == READ) && (timer == 8'd17) && !calibrated;
  assign search_enable  = ((state == READ) && !calibrated) || (state == DECIDE) || search_restart;
  assign readout_enable = (state == READ) && calibrated;

  // The comparator synchronisers need a few cycles of history before release, which SETTLE and WINDOW give.
  assign sync_enable    = (state == SETTLE) || (state == WINDOW) || (state == CLOSE) || (state == PREPARE)
                          || (state == CONVERT);

  // CALIBRATION BUS
  // The level for the next conversion is set at the finish of the previous one, where the gates close, so the
  // bus and the cells settle together through the readout and the ramp reset. Trials alternate VCAL and
  // VCAL/4, starting on VCAL.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_on  <= 1'b0;
      ref_low <= 1'b0;
    end else if (search_restart) begin
      ref_on  <= 1'b1;
      ref_low <= 1'b0;
    end else if (finish && ref_on)
      ref_low <= !ref_low;
    else if (state == DECIDE && !search_busy && !search_more)
      ref_on <= 1'b0;

  // CELL SETTLING
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      settle_timer <= '0;
    else if (!cal)
      settle_timer <= '0;
    else if (!settled)
      settle_timer <= settle_timer + 5'd1;

  // RAMP RESET
  // Low for 8 cycles, one cycle with both switches open, then tied to VRAMP0 until release.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ramp_phase <= LOW;
      ramp_timer <= '0;
      ramp_low   <= 1'b1;
      ramp_ref   <= 1'b0;
    end else if (finish) begin
      ramp_phase <= LOW;
      ramp_timer <= '0;
      ramp_low   <= 1'b1;
    end else if (start) begin
      ramp_phase <= RUN;
      ramp_ref   <= 1'b0;
    end else begin
      case (ramp_phase)
        LOW:
          if (ramp_timer == 6'(LOW_CYCLES - 1)) begin
            ramp_phase <= GAP;
            ramp_low   <= 1'b0;
          end else
            ramp_timer <= ramp_timer + 6'd1;
        GAP: begin
          ramp_phase <= REF;
          ramp_timer <= '0;
          ramp_ref   <= 1'b1;
        end
        REF:
          if (ramp_timer != 6'd63)
            ramp_timer <= ramp_timer + 6'd1;
        default: ;
      endcase
    end

  // MAIN SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= '0;
      arm          <= 1'b0;
      hold         <= 1'b1;
      cal          <= 1'b0;
      preset       <= 1'b1;
      count_enable <= 1'b0;
    end else begin
      case (state)
        BIAS:
          if (search_restart) begin
            state <= SETTLE;
            timer <= '0;
            cal   <= 1'b1;
          end else
            timer <= timer + 8'd1;

        // Cells track the calibration bus with the line held low. The gates stay closed until two cycles
        // before the ramp is ready, so the cells hold for no longer than the synchronisers need.
        SETTLE:
          if (settled && ramp_due) begin
            state <= PREPARE;
            timer <= '0;
            cal   <= 1'b0;
          end

        // At least two cycles after the gates open, and the ramp at VRAMP0 long enough.
        PREPARE:
          if (start) begin
            state        <= CONVERT;
            preset       <= 1'b0;
            count_enable <= 1'b1;
          end else if (timer == 8'd0)
            timer <= 8'd1;

        CONVERT:
          if (finish) begin
            state        <= READ;
            timer        <= '0;
            count_enable <= 1'b0;
            cal          <= ref_on;   // closed with the bus switch while calibrating
          end

        // Sixteen cells, then one cycle for the last code to reach the sum.
        READ:
          if (timer == 8'd17) begin
            timer  <= '0;
            preset <= 1'b1;
            if (calibrated)
              state <= REARM;
            else
              state <= DECIDE;
          end else
            timer <= timer + 8'd1;

        DECIDE:
          if (!search_busy) begin
            timer <= '0;
            if (search_more)
              state <= SETTLE;
            else begin
              cal <= 1'b0;
              if (calibrated)
                state <= REARM;
              else
                state <= BIAS;
            end
          end

        // The line is released only after the readout and with the ramp at VRAMP0, so a trigger right after
        // re-arming still converts from a settled ramp.
        REARM:
          if (ramp_ready) begin
            state <= TRACK;
            timer <= '0;
            hold  <= 1'b0;
          end

        // Armed only once the last tap has been high for four cycles. An earlier arm would let a trigger stop
        // a line that still holds the previous event.
        TRACK:
          if (!ready_sync[1])
            timer <= '0;
          else if (timer == 8'(READY_CYCLES - 1)) begin
            state <= ARMED;
            timer <= '0;
            arm   <= 1'b1;
          end else
            timer <= timer + 8'd1;

        ARMED:
          if (stopped_sync[1]) begin
            state <= WINDOW;
            timer <= '0;
          end

        WINDOW:
          if (timer == 8'(WINDOW_CYCLES - 1)) begin
            state <= CLOSE;
            hold  <= 1'b1;
          end else
            timer <= timer + 8'd1;

        // Hold is already high, so clearing the latch cannot reopen the line.
        CLOSE: begin
          state <= PREPARE;
          timer <= '0;
          arm   <= 1'b0;
        end

        default: begin
          state <= BIAS;
          timer <= '0;
        end
      endcase
    end

  // READOUT
  assign selected_cell  = timer[3:0];
  assign selected_valid = (state == READ) && (timer < 8'd16);
  assign selected_gray  = codes[{selected_cell, 3'b000} +: 8];

  always_comb
    for (int i = 0; i < 8; i++)
      selected_binary[i] = ^(selected_gray >> i);

  assign selected_code = prefired[selected_cell] ? 8'd0 : selected_binary;
  assign sample_valid  = selected_valid && !calibrated;
  assign sample_code   = selected_code;

  always_ff @(posedge readout_clk or negedge rst_n)
    if (!rst_n) begin
      code       <= '0;
      cell_index <= '0;
      valid      <= 1'b0;
    end else begin
      valid <= selected_valid;
      if (selected_valid) begin
        code       <= selected_code;
        cell_index <= selected_cell;
      end
    end
endmodule
