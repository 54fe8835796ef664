// Successive approximation of the ramp trim against the calibration target.
`timescale 1ns/1ps

module trim_search (
  input  logic       clk,            // gated, runs only for calibration readouts and decisions
  input  logic       rst_n,
  input  logic [7:0] target,
  input  logic       restart,        // first trial, at the end of the bias wait
  input  logic       sample_valid,
  input  logic [7:0] sample_code,    // binary, one cell a cycle
  input  logic       measured,       // all 16 codes of the conversion are in
  output logic [4:0] trim,
  output logic       busy,
  output logic       more,           // another calibration conversion is needed
  output logic       cal_done,
  output logic       cal_fail
);
  typedef enum logic [1:0] {IDLE, STEP, PAIR, FINAL} phase_t;

  localparam logic [4:0] FIRST_TRIAL = 5'b10000;

  phase_t      phase;
  logic [2:0]  step;            // conversions done in this search
  logic [7:0]  code;
  logic        code_valid;
  logic [11:0] sum;
  logic        extreme;         // a code of 0 or 255 in this conversion
  logic [11:0] first_sum;       // sum of the fifth conversion
  logic        first_extreme;
  logic        upper;           // the sixth conversion measures T + 1
  logic [12:0] pair_sum;        // sum(T) + sum(T + 1)
  logic        bracket;
  logic [4:0]  bit_mask;
  logic [4:0]  kept;
  logic        at_or_above;
  logic [11:0] target_sum;
  logic [11:0] sum_low;         // sum(T)
  logic [11:0] sum_high;        // sum(T + 1)
  logic [4:0]  result_low;      // T

  assign target_sum  = {target, 4'b0000};
  assign at_or_above = sum >= target_sum;
  assign bit_mask    = FIRST_TRIAL >> step;
  assign kept        = at_or_above ? trim : (trim & ~bit_mask);
  assign sum_low     = upper ? first_sum : sum;
  assign sum_high    = upper ? sum : first_sum;
  assign result_low  = upper ? trim - 5'd1 : trim;

  // CODE SUM
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code       <= '0;
      code_valid <= 1'b0;
    end else begin
      code       <= sample_code;
      code_valid <= sample_valid;
    end

  // SEARCH
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= IDLE;
      step          <= '0;
      sum           <= '0;
      extreme       <= 1'b0;
      trim          <= FIRST_TRIAL;
      busy          <= 1'b0;
      more          <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      first_sum     <= '0;
      first_extreme <= 1'b0;
      upper         <= 1'b0;
      pair_sum      <= '0;
      bracket       <= 1'b0;
    end else if (restart) begin
      phase   <= IDLE;
      step    <= '0;
      sum     <= '0;
      extreme <= 1'b0;
      trim    <= FIRST_TRIAL;
      busy    <= 1'b0;
      more    <= 1'b1;
    end else begin
      case (phase)
        IDLE:
          if (measured) begin
            phase <= STEP;
            busy  <= 1'b1;
          end else if (code_valid) begin
            sum     <= sum + {4'b0000, code};
            extreme <= extreme | (code == 8'd0) | (code == 8'd255);
          end

        // Codes too high mean the ramp is too slow, so a bit is kept when the sum is at or above the target.
        STEP: begin
          step <= step + 3'd1;
          if (step < 3'd4) begin
            trim    <= kept | (bit_mask >> 1);
            phase   <= IDLE;
            busy    <= 1'b0;
            sum     <= '0;
            extreme <= 1'b0;
          end else if (step == 3'd4) begin
            first_sum     <= sum;
            first_extreme <= extreme;
            upper         <= at_or_above;
            phase         <= IDLE;
            busy          <= 1'b0;
            sum           <= '0;
            extreme       <= 1'b0;
            if (kept == 5'd31) begin
              cal_fail <= 1'b1;
              more     <= 1'b0;
            end else
              trim <= at_or_above ? kept + 5'd1 : kept;
          end else
            phase <= PAIR;
        end

        PAIR: begin
          bracket  <= (sum_low >= target_sum) && (sum_high < target_sum);
          pair_sum <= {1'b0, sum_low} + {1'b0, sum_high};
          phase    <= FINAL;
        end

        // T + 1 is nearer when sum(T) + sum(T + 1) exceeds twice the target sum; ties go to T.
        FINAL: begin
          phase   <= IDLE;
          busy    <= 1'b0;
          more    <= 1'b0;
          sum     <= '0;
          extreme <= 1'b0;
          if (bracket && !first_extreme && !extreme) begin
            trim     <= (pair_sum > {target, 5'b00000}) ? result_low + 5'd1 : result_low;
            cal_done <= 1'b1;
            cal_fail <= 1'b0;
          end else
            cal_fail <= 1'b1;
        end
      endcase
    end
endmodule
