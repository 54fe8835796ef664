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
  localparam int         PARTS       = 7;         // of two bits, in the sum
  localparam int         PAIR_BITS   = 15;

  phase_t             phase;
  logic               zero_trial;         // TRIM 0, when no bit was kept
  logic [4:0]         result;             // R, the kept bits
  logic [11:0]        span_held;          // static, stored so that no compare starts at the port
  logic [7:0]         code;
  logic               code_valid;
  logic [7:0]         addend;             // the code, inverted for a VCAL/4 conversion
  logic               subtract;
  logic               addend_extreme;
  logic [13:0]        total;              // sum(VCAL) - sum(VCAL/4) - SPAN, carry-save in two-bit parts
  logic [PARTS-2:0]   carries;
  logic               span_one;           // the 1 of -SPAN, still to be added
  logic [13:0]        addend_wide;
  logic               extreme;            // a code of 0 or 255 in this trial
  logic signed [13:0] excess;             // difference - SPAN of this trial
  logic               trial_extreme;
  logic signed [13:0] low_excess;         // R
  logic               low_extreme;
  logic signed [13:0] high_excess;        // R + 1
  logic               high_extreme;
  logic [3:0]         bit_count;
  logic               pair_carry;
  logic               pair_bit;
  logic               pair_sign;          // of excess(R) + excess(R + 1)
  logic               pair_zero;
  logic               keep;
  logic               bracket;
  logic               nearer;             // R + 1
  logic [4:0]         bit_mask;           // the bit on trial, one-hot
  logic [4:0]         kept;

  // Codes too high mean the ramp is too slow, so a bit is kept when the difference is at or above SPAN.
  assign keep     = !excess[13];
  assign bracket  = !low_excess[13] && high_excess[13];
  assign nearer   = !pair_sign && !pair_zero;
  assign kept     = keep ? result | bit_mask : result;

  // CODE SUM
  // The sum starts each trial at -SPAN. Codes of the VCAL conversion are added and those of the VCAL/4
  // conversion subtracted, so the difference less SPAN is ready when the second conversion is in, and its sign
  // decides the bit. A code is inverted in the cycle after it arrives, and added in the next. The carry out of
  // each two-bit part is stored and added one cycle later, so six cycles after the last code the sum is whole.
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

  assign addend_wide = {{6{subtract}}, addend};

  // The pair's sum is taken a bit a cycle from the lowest, so no carry runs through more than one bit in a
  // cycle; its last bit is the sign.
  assign pair_bit = low_excess[0] ^ high_excess[0] ^ pair_carry;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= IDLE;
      bit_mask      <= '0;   // loaded at restart; a reset to 1 would need a slow set flip-flop
      zero_trial    <= 1'b0;
      result        <= '0;
      total         <= '0;
      carries       <= '0;
      span_one      <= 1'b0;
      extreme       <= 1'b0;
      excess        <= '0;
      trial_extreme <= 1'b0;
      low_excess    <= '0;
      low_extreme   <= 1'b0;
      high_excess   <= '0;
      high_extreme  <= 1'b0;
      bit_count     <= '0;
      pair_carry    <= 1'b0;
      pair_sign     <= 1'b0;
      pair_zero     <= 1'b0;
      trim          <= FIRST_TRIAL;
      busy          <= 1'b0;
      more          <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
    end else if (restart) begin
      phase      <= IDLE;
      bit_mask   <= FIRST_TRIAL;
      zero_trial <= 1'b0;
      result     <= '0;
      total      <= {2'b11, ~span};   // span_held is not loaded before the first restart
      carries    <= '0;
      span_one   <= 1'b1;
      extreme    <= 1'b0;
      trim       <= FIRST_TRIAL;
      busy       <= 1'b0;
      more       <= 1'b1;
    end else begin
      case (phase)
        // The 1 of -SPAN goes in with the first step, which always falls in a VCAL readout, where no code
        // brings a 1 of its own.
        IDLE:
          if (measured) begin
            if (quarter) begin
              phase         <= TRIAL;
              busy          <= 1'b1;
              excess        <= total;
              trial_extreme <= extreme;
              total         <= {2'b11, ~span_held};
              span_one      <= 1'b1;
              extreme       <= 1'b0;
            end
          end else begin
            for (int i = 0; i < PARTS; i++)
              {carries[i], total[2*i +: 2]} <= {1'b0, total[2*i +: 2]} + {1'b0, addend_wide[2*i +: 2]}
                                                + {2'd0, i == 0 ? subtract | span_one : carries[i - 1]};
            span_one <= 1'b0;
            extreme  <= extreme | addend_extreme;
          end

        // The latest kept trial is R. The latest cleared one is R + 1, because every bit below it was kept,
        // so only TRIM 0 can be missing from the final pair, when no bit was kept.
        TRIAL: begin
          bit_count  <= '0;
          pair_carry <= 1'b0;
          pair_zero  <= 1'b1;

          if (zero_trial) begin
            phase       <= PAIR;
            low_excess  <= excess;
            low_extreme <= trial_extreme;
          end else begin
            if (keep) begin
              low_excess  <= excess;
              low_extreme <= trial_extreme;
            end else begin
              high_excess  <= excess;
              high_extreme <= trial_extreme;
            end
            result   <= kept;
            bit_mask <= bit_mask >> 1;

            if (!bit_mask[0]) begin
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
        end

        // R + 1 is nearer when diff(R) + diff(R + 1) exceeds twice SPAN, that is when the two excesses add up
        // to more than 0; ties go to R.
        PAIR: begin
          pair_sign   <= pair_bit;
          pair_zero   <= pair_zero && !pair_bit;
          pair_carry  <= (low_excess[0] & high_excess[0]) | ((low_excess[0] | high_excess[0]) & pair_carry);
          low_excess  <= {low_excess[13], low_excess[13:1]};
          high_excess <= {high_excess[13], high_excess[13:1]};
          bit_count   <= bit_count + 4'd1;
          if (bit_count == 4'(PAIR_BITS - 1))
            phase <= FINAL;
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
      endcase
    end
endmodule
