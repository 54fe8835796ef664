// Successive approximation of the ramp trim on the code difference of VCAL and VCAL/4.
`timescale 1ns/1ps

module trim_search (
  input  logic        clk,            // gated, runs only for calibration readouts and decisions
  input  logic        rst_n,
  input  logic [11:0] span,           // summed difference of the 16 cells, 1/16 code per cell
  input  logic        restart,        // first trial, at the end of the bias wait
  input  logic        quarter,        // the conversion being read is of VCAL/4
  input  logic        sample_valid,
  input  logic [7:0]  sample_code,    // binary, one cell a cycle
  input  logic        measured,       // all 16 codes of the conversion are in
  output logic [4:0]  trim,
  output logic        busy,
  output logic        more,           // another calibration conversion is needed
  output logic        cal_done,
  output logic        cal_fail
);
  typedef enum logic [1:0] {IDLE, TRIAL, PAIR, FINAL} phase_t;

  localparam logic [4:0] FIRST_TRIAL = 5'b10000;

  phase_t             phase;
  logic [2:0]         step;               // bit trials done
  logic               zero_trial;         // TRIM 0, when no bit was kept
  logic [4:0]         result;             // R, the kept bits
  logic [7:0]         code;
  logic               code_valid;
  logic [11:0]        sum;
  logic               extreme;            // a code of 0 or 255 in this conversion
  logic [11:0]        full_sum;           // VCAL conversion of this trial
  logic               full_extreme;
  logic signed [12:0] difference;         // sum(VCAL) - sum(VCAL/4) of this trial
  logic               trial_extreme;
  logic signed [12:0] low_difference;     // R
  logic               low_extreme;
  logic signed [12:0] high_difference;    // R + 1
  logic               high_extreme;
  logic               bracket;
  logic signed [14:0] pair_sum;
  logic [4:0]         bit_mask;
  logic [4:0]         kept;
  logic               keep;

  // Codes too high mean the ramp is too slow, so a bit is kept when the difference is at or above SPAN.
  assign keep     = difference >= $signed({1'b0, span});
  assign bit_mask = FIRST_TRIAL >> step;
  assign kept     = keep ? result | bit_mask : result;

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
      phase           <= IDLE;
      step            <= '0;
      zero_trial      <= 1'b0;
      result          <= '0;
      sum             <= '0;
      extreme         <= 1'b0;
      full_sum        <= '0;
      full_extreme    <= 1'b0;
      difference      <= '0;
      trial_extreme   <= 1'b0;
      low_difference  <= '0;
      low_extreme     <= 1'b0;
      high_difference <= '0;
      high_extreme    <= 1'b0;
      bracket         <= 1'b0;
      pair_sum        <= '0;
      trim            <= FIRST_TRIAL;
      busy            <= 1'b0;
      more            <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
    end else if (restart) begin
      phase      <= IDLE;
      step       <= '0;
      zero_trial <= 1'b0;
      result     <= '0;
      sum        <= '0;
      extreme    <= 1'b0;
      trim       <= FIRST_TRIAL;
      busy       <= 1'b0;
      more       <= 1'b1;
    end else begin
      case (phase)
        IDLE:
          if (measured) begin
            sum     <= '0;
            extreme <= 1'b0;
            if (quarter) begin
              phase         <= TRIAL;
              busy          <= 1'b1;
              difference    <= $signed({1'b0, full_sum}) - $signed({1'b0, sum});
              trial_extreme <= full_extreme | extreme;
            end else begin
              full_sum     <= sum;
              full_extreme <= extreme;
            end
          end else if (code_valid) begin
            sum     <= sum + {4'b0000, code};
            extreme <= extreme | (code == 8'd0) | (code == 8'd255);
          end

        // The latest kept trial is R. The latest cleared one is R + 1, because every bit below it was kept,
        // so only TRIM 0 can be missing from the final pair, when no bit was kept.
        TRIAL:
          if (zero_trial) begin
            phase          <= PAIR;
            low_difference <= difference;
            low_extreme    <= trial_extreme;
          end else begin
            if (keep) begin
              low_difference <= difference;
              low_extreme    <= trial_extreme;
            end else begin
              high_difference <= difference;
              high_extreme    <= trial_extreme;
            end
            result <= kept;
            step   <= step + 3'd1;

            if (step != 3'd4) begin
              trim  <= kept | (bit_mask >> 1);
              phase <= IDLE;
              busy  <= 1'b0;
            end else if (kept == 5'd31) begin
              phase    <= IDLE;
              busy     <= 1'b0;
              more     <= 1'b0;
              cal_fail <= 1'b1;
            end else if (kept == 5'd0) begin
              trim       <= 5'd0;
              zero_trial <= 1'b1;
              phase      <= IDLE;
              busy       <= 1'b0;
            end else
              phase <= PAIR;
          end

        PAIR: begin
          bracket  <= (low_difference >= $signed({1'b0, span})) && (high_difference < $signed({1'b0, span}));
          pair_sum <= 15'(low_difference) + 15'(high_difference);
          phase    <= FINAL;
        end

        // R + 1 is nearer when diff(R) + diff(R + 1) exceeds twice SPAN; ties go to R.
        FINAL: begin
          phase <= IDLE;
          busy  <= 1'b0;
          more  <= 1'b0;
          if (bracket && !low_extreme && !high_extreme) begin
            trim     <= (pair_sum > $signed({2'b00, span, 1'b0})) ? result + 5'd1 : result;
            cal_done <= 1'b1;
            cal_fail <= 1'b0;
          end else begin
            trim     <= result;
            cal_fail <= 1'b1;
          end
        end
      endcase
    end
endmodule
