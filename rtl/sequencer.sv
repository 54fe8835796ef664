// Channel sequencer, from reset through calibration into the event loop.
`timescale 1ns/1ps

module sequencer (
  input  logic         clk,
  input  logic         readout_clk,   // gated, runs only in readouts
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
  // One-hot state, so that each step decision starts from a single flip-flop.
  localparam int BIAS    = 0;
  localparam int SETTLE  = 1;
  localparam int PREPARE = 2;
  localparam int CONVERT = 3;
  localparam int READ    = 4;
  localparam int DECIDE  = 5;
  localparam int REARM   = 6;
  localparam int TRACK   = 7;
  localparam int ARMED   = 8;
  localparam int WINDOW  = 9;
  localparam int CLOSE   = 10;
  localparam int STATES  = 11;

  typedef enum logic [1:0] {LOW, GAP, REF, RUN} ramp_phase_t;

  localparam int BIAS_CYCLES   = 256;
  localparam int SETTLE_CYCLES = 32;
  localparam int LOW_CYCLES    = 8;
  localparam int REF_CYCLES    = 32;
  localparam int READY_CYCLES  = 4;
  localparam int WINDOW_CYCLES = 4;
  localparam int EVENT_READ    = 18;   // sixteen cells through the two readout stages
  localparam int SEARCH_READ   = 26;   // and eight more for the search's sum

  logic [STATES-1:0] state;
  logic [7:0]  timer;
  ramp_phase_t ramp_phase;
  logic [5:0]  ramp_timer;
  logic        ramp_ready;
  logic        ramp_due;         // ready two cycles from now
  logic [4:0]  settle_timer;     // cycles with the gates closed
  logic        settled;
  logic [1:0]  stopped_sync;
  logic [1:0]  ready_sync;
  logic        read_last;
  logic [15:0] read_select;      // one-hot, the cell to be read in this cycle
  logic [7:0]  selected_gray;
  logic        selected_prefired;
  logic        read_valid;
  logic [3:0]  read_cell;
  logic [7:0]  read_gray;
  logic        read_prefired;
  logic [7:0]  read_code;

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
  // In PREPARE the timer only steps from 0 to 1, and in TRACK and WINDOW it counts no higher than 3, so those
  // decisions read only the bits that can change there.
  assign settled        = settle_timer == 5'(SETTLE_CYCLES - 1);
  assign start          = state[PREPARE] && timer[0] && ramp_ready;
  assign finish         = state[CONVERT] && (all_fired || count_full);
  assign measured       = read_last && !calibrated;
  assign search_enable  = (state[READ] && !calibrated) || state[DECIDE] || search_restart;
  assign readout_enable = state[READ];

  // The comparator synchronisers need a few cycles of history before release, which SETTLE and WINDOW give.
  assign sync_enable    = state[SETTLE] || state[WINDOW] || state[CLOSE] || state[PREPARE] || state[CONVERT];

  // Registered one cycle ahead, since the bias wait and the readout always count up from 0.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      search_restart <= 1'b0;
      read_last      <= 1'b0;
    end else begin
      search_restart <= state[BIAS] && (timer == 8'(BIAS_CYCLES - 2));
      read_last      <= state[READ] && (timer == (calibrated ? 8'(EVENT_READ - 2) : 8'(SEARCH_READ - 2)));
    end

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
    else if (state[DECIDE] && !search_busy && !search_more)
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
  // Low for 8 cycles, one cycle with both switches open, then tied to VRAMP0 until release. The ready flags
  // are stored one cycle ahead of the timer that they decode.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ramp_phase <= LOW;
      ramp_timer <= '0;
      ramp_low   <= 1'b1;
      ramp_ref   <= 1'b0;
      ramp_ready <= 1'b0;
      ramp_due   <= 1'b0;
    end else if (finish) begin
      ramp_phase <= LOW;
      ramp_timer <= '0;
      ramp_low   <= 1'b1;
      ramp_ready <= 1'b0;
      ramp_due   <= 1'b0;
    end else if (start) begin
      ramp_phase <= RUN;
      ramp_ref   <= 1'b0;
      ramp_ready <= 1'b0;
      ramp_due   <= 1'b0;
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
        REF: begin
          if (ramp_timer != 6'd63)
            ramp_timer <= ramp_timer + 6'd1;
          ramp_ready <= ramp_timer >= 6'(REF_CYCLES - 2);
          ramp_due   <= ramp_timer >= 6'(REF_CYCLES - 4);
        end
        default: ;
      endcase
    end

  // MAIN SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= STATES'(1) << BIAS;
      timer        <= '0;
      arm          <= 1'b0;
      hold         <= 1'b1;
      cal          <= 1'b0;
      preset       <= 1'b1;
      count_enable <= 1'b0;
    end else begin
      unique case (1'b1)
        state[BIAS]:
          if (search_restart) begin
            state <= STATES'(1) << SETTLE;
            timer <= '0;
            cal   <= 1'b1;
          end else
            timer <= timer + 8'd1;

        // Cells track the calibration bus with the line held low. The gates stay closed until two cycles
        // before the ramp is ready, so the cells hold for no longer than the synchronisers need.
        state[SETTLE]:
          if (settled && ramp_due) begin
            state <= STATES'(1) << PREPARE;
            timer <= '0;
            cal   <= 1'b0;
          end

        // At least two cycles after the gates open, and the ramp at VRAMP0 long enough. The timer is cleared
        // here for the readout, which keeps the finish out of its logic.
        state[PREPARE]:
          if (start) begin
            state        <= STATES'(1) << CONVERT;
            timer        <= '0;
            preset       <= 1'b0;
            count_enable <= 1'b1;
          end else
            timer <= 8'd1;

        state[CONVERT]:
          if (finish) begin
            state        <= STATES'(1) << READ;
            count_enable <= 1'b0;
            cal          <= ref_on;   // closed with the bus switch while calibrating
          end

        // Sixteen cells through the readout's two stages, and in calibration eight more cycles for the last
        // code to reach the search's sum.
        state[READ]:
          if (read_last) begin
            timer  <= '0;
            preset <= 1'b1;
            if (calibrated)
              state <= STATES'(1) << REARM;
            else
              state <= STATES'(1) << DECIDE;
          end else
            timer <= timer + 8'd1;

        state[DECIDE]:
          if (!search_busy) begin
            timer <= '0;
            if (search_more)
              state <= STATES'(1) << SETTLE;
            else begin
              cal <= 1'b0;
              if (calibrated)
                state <= STATES'(1) << REARM;
              else
                state <= STATES'(1) << BIAS;
            end
          end

        // The line is released only after the readout and with the ramp at VRAMP0, so a trigger right after
        // re-arming still converts from a settled ramp.
        state[REARM]:
          if (ramp_ready) begin
            state <= STATES'(1) << TRACK;
            timer <= '0;
            hold  <= 1'b0;
          end

        // Armed only once the last tap has been high for four cycles. An earlier arm would let a trigger stop
        // a line that still holds the previous event.
        state[TRACK]:
          if (!ready_sync[1])
            timer <= '0;
          else if (timer[1:0] == 2'(READY_CYCLES - 1)) begin
            state <= STATES'(1) << ARMED;
            timer <= '0;
            arm   <= 1'b1;
          end else
            timer <= timer + 8'd1;

        state[ARMED]:
          if (stopped_sync[1]) begin
            state <= STATES'(1) << WINDOW;
            timer <= '0;
          end

        state[WINDOW]:
          if (timer[1:0] == 2'(WINDOW_CYCLES - 1)) begin
            state <= STATES'(1) << CLOSE;
            hold  <= 1'b1;
          end else
            timer <= timer + 8'd1;

        // Hold is already high, so clearing the latch cannot reopen the line.
        state[CLOSE]: begin
          state <= STATES'(1) << PREPARE;
          timer <= '0;
          arm   <= 1'b0;
        end

        default: begin
          state <= STATES'(1) << BIAS;
          timer <= '0;
        end
      endcase
    end

  // READOUT
  // The selected cell's Gray code and pre-fired flag are stored first, and converted and stored again in the
  // next cycle, so VALID, CELL_INDEX and CODE leave together two cycles after the cell is selected. The
  // selection walks a one-hot register, set again at the end of each readout, rather than decoding the timer
  // into every bit of the multiplexer.
  always_ff @(posedge readout_clk or negedge rst_n)
    if (!rst_n) begin
      read_select   <= 16'd1;
      read_valid    <= 1'b0;
      read_cell     <= '0;
      read_gray     <= '0;
      read_prefired <= 1'b0;
    end else begin
      read_select   <= read_last ? 16'd1 : read_select << 1;
      read_valid    <= read_select != 16'd0;
      read_cell     <= timer[3:0];
      read_gray     <= selected_gray;
      read_prefired <= selected_prefired;
    end

  always_comb begin
    selected_gray     = '0;
    selected_prefired = 1'b0;
    for (int k = 0; k < 16; k++) begin
      selected_gray     = selected_gray | (codes[8*k +: 8] & {8{read_select[k]}});
      selected_prefired = selected_prefired | (prefired[k] & read_select[k]);
    end
  end

  always_comb
    for (int i = 0; i < 8; i++)
      read_code[i] = !read_prefired && ^(read_gray >> i);

  assign sample_valid = read_valid && !calibrated;
  assign sample_code  = read_code;

  always_ff @(posedge readout_clk or negedge rst_n)
    if (!rst_n) begin
      code       <= '0;
      cell_index <= '0;
      valid      <= 1'b0;
    end else begin
      valid <= read_valid && calibrated;
      if (read_valid && calibrated) begin
        code       <= read_code;
        cell_index <= read_cell;
      end
    end
endmodule
