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
  typedef enum logic [2:0] {IDLE, TRIAL, PAIR, PAIR_HIGH, NEAREST, FINAL} phase_t;

  localparam logic [4:0] FIRST_TRIAL = 5'b10000;

  phase_t             phase;
  logic [2:0]         step;               // bit trials done
  logic               zero_trial;         // TRIM 0, when no bit was kept
  logic [4:0]         result;             // R, the kept bits
  logic [11:0]        span_held;          // static, stored so that no compare starts at the port
  logic [7:0]         code;
  logic               code_valid;
  logic [7:0]         addend;             // the code, inverted for a VCAL/4 conversion
  logic               subtract;
  logic               addend_extreme;
  logic [3:0]         total_low;          // sum(VCAL) - sum(VCAL/4), carry-save in three parts
  logic [3:0]         total_middle;
  logic [4:0]         total_high;
  logic               carry_low;
  logic               carry_middle;
  logic               extreme;            // a code of 0 or 255 in this trial
  logic signed [12:0] difference;         // sum(VCAL) - sum(VCAL/4) of this trial
  logic               trial_extreme;
  logic               keep;
  logic signed [12:0] low_difference;     // R
  logic               low_extreme;
  logic signed [12:0] high_difference;    // R + 1
  logic               high_extreme;
  logic               bracket;
  logic               pair_carry;
  logic signed [14:0] pair_sum;
  logic               nearer;             // R + 1
  logic [4:0]         bit_mask;
  logic [4:0]         kept;

  assign bit_mask = FIRST_TRIAL >> step;
  assign kept     = keep ? result | bit_mask : result;

  // CODE SUM
  // Codes of the VCAL conversion are added and those of the VCAL/4 conversion subtracted, so the trial's
  // difference is ready when the second conversion is in. A code is inverted in the cycle after it arrives,
  // and added in the next. The carries between the sum's three parts are stored and added one cycle later,
  // so two cycles after the last code the sum is whole.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      span_held      <= '0;
      code           <= '0;
      code_valid     <= 1'b0;
      addend         <= '0;
      subtract       <= 1'b0;
      addend_extreme <= 1'b0;
    end else begin
      span_held      <= span;
      code           <= sample_code;
      code_valid     <= sample_valid;
      addend         <= !code_valid ? 8'd0 : quarter ? ~code : code;
      subtract       <= code_valid && quarter;
      addend_extreme <= code_valid && (code == 8'd0 || code == 8'd255);
    end

  // SEARCH
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= IDLE;
      step            <= '0;
      zero_trial      <= 1'b0;
      result          <= '0;
      total_low       <= '0;
      total_middle    <= '0;
      total_high      <= '0;
      carry_low       <= 1'b0;
      carry_middle    <= 1'b0;
      extreme         <= 1'b0;
      difference      <= '0;
      trial_extreme   <= 1'b0;
      keep            <= 1'b0;
      low_difference  <= '0;
      low_extreme     <= 1'b0;
      high_difference <= '0;
      high_extreme    <= 1'b0;
      bracket         <= 1'b0;
      pair_carry      <= 1'b0;
      pair_sum        <= '0;
      nearer          <= 1'b0;
      trim            <= FIRST_TRIAL;
      busy            <= 1'b0;
      more            <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
    end else if (restart) begin
      phase        <= IDLE;
      step         <= '0;
      zero_trial   <= 1'b0;
      result       <= '0;
      total_low    <= '0;
      total_middle <= '0;
      total_high   <= '0;
      carry_low    <= 1'b0;
      carry_middle <= 1'b0;
      extreme      <= 1'b0;
      trim         <= FIRST_TRIAL;
      busy         <= 1'b0;
      more         <= 1'b1;
    end else begin
      case (phase)
        // Codes too high mean the ramp is too slow, so a bit is kept when the difference is at or above SPAN.
        IDLE:
          if (measured) begin
            if (quarter) begin
              phase         <= TRIAL;
              busy          <= 1'b1;
              difference    <= $signed({total_high, total_middle, total_low});
              trial_extreme <= extreme;
              keep          <= $signed({total_high, total_middle, total_low}) >= $signed({1'b0, span_held});
              total_low     <= '0;
              total_middle  <= '0;
              total_high    <= '0;
              extreme       <= 1'b0;
            end
          end else begin
            {carry_low, total_low}       <= {1'b0, total_low} + {1'b0, addend[3:0]} + {4'd0, subtract};
            {carry_middle, total_middle} <= {1'b0, total_middle} + {1'b0, addend[7:4]} + {4'd0, carry_low};
            total_high                   <= total_high + {5{subtract}} + {4'd0, carry_middle};
            extreme                      <= extreme | addend_extreme;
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

        // The pair's sum is formed in two halves on consecutive cycles.
        PAIR: begin
          bracket                  <= (low_difference >= $signed({1'b0, span_held}))
                                      && (high_difference < $signed({1'b0, span_held}));
          {pair_carry, pair_sum[6:0]} <= {1'b0, low_difference[6:0]} + {1'b0, high_difference[6:0]};
          phase                    <= PAIR_HIGH;
        end

        PAIR_HIGH: begin
          pair_sum[14:7] <= 8'($signed(low_difference[12:7])) + 8'($signed(high_difference[12:7]))
                            + {7'd0, pair_carry};
          phase          <= NEAREST;
        end

        // R + 1 is nearer when diff(R) + diff(R + 1) exceeds twice SPAN; ties go to R.
        NEAREST: begin
          nearer <= pair_sum > $signed({2'b00, span_held, 1'b0});
          phase  <= FINAL;
        end

        FINAL: begin
          phase <= IDLE;
          busy  <= 1'b0;
          more  <= 1'b0;
          if (bracket && !low_extreme && !high_extreme) begin
            trim     <= nearer ? result + 5'd1 : result;
            cal_done <= 1'b1;
            cal_fail <= 1'b0;
          end else begin
            trim     <= result;
            cal_fail <= 1'b1;
          end
        end

        default:
          phase <= IDLE;
      endcase
    end
endmodule
