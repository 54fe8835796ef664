// Real-number channel: armed latch, delay line, 16 cells, ramp and reference around the product logic.
`timescale 1ns/1ps

module channel_model (
  input  logic         rst_n,
  input  logic         trigger,
  input  logic [319:0] vin,           // terms of the pin signal
  input  logic [11:0]  span,
  input  int           trim_offset,   // between the logic's TRIM and the ramp
  output logic         clk,
  output logic [15:0]  tap,
  output logic [4:0]   trim,
  output logic [7:0]   code,
  output logic [3:0]   cell_index,
  output logic         valid,
  output logic         cal_done,
  output logic         cal_fail
);
  import analog_model::*;

  real           period;
  real           tap_step;
  real           latch_delay;
  logic          stopped = 1'b0;   // armed latch
  logic          line_in;
  logic [15:0]   comp;
  logic [4:0]    ramp_trim;
  logic [63:0]   bus;
  logic [255:0]  piece;            // ramp
  logic [63:0]   ramp_load;
  logic [1023:0] loads;            // comparator k at [64k +: 64]
  logic [1023:0] loads_seen = '0;
  real           total_load = 0.0;
  wire           arm;
  wire           hold;
  wire           cal;
  wire           ramp_low;
  wire           ramp_ref;
  wire           ref_on;
  wire           ref_low;

  // CLOCK AND DELAYS
  initial begin
    period   = parameter_value("clock_period_s") * 1e9;
    tap_step = parameter_value("tap_step_s") * 1e9;
    // The line input falls one stage ahead of tap 0.
    latch_delay = parameter_value("first_tap_delay_s") * 1e9 - tap_step;
    if (latch_delay < 0.0)
      $fatal(1, "model: first_tap_delay_s is shorter than tap_step_s");
    clk = 1'b0;
    forever #(period / 2.0) clk = !clk;
  end

  // LOGIC
  channel_logic logic_top (
    .clk        (clk),
    .rst_n      (rst_n),
    .stopped    (stopped),
    .line_ready (tap[15]),
    .comp       (comp),
    .span       (span),
    .arm        (arm),
    .hold       (hold),
    .cal        (cal),
    .ramp_low   (ramp_low),
    .ramp_ref   (ramp_ref),
    .ref_on     (ref_on),
    .ref_low    (ref_low),
    .trim       (trim),
    .code       (code),
    .cell_index (cell_index),
    .valid      (valid),
    .cal_done   (cal_done),
    .cal_fail   (cal_fail)
  );

  // ARMED LATCH
  // A flip-flop clocked by TRIGGER and cleared while ARM is low, so a TRIGGER already high at arming is ignored.
  always @(posedge trigger or negedge arm)
    if (arm !== 1'b1)
      stopped <= 1'b0;
    else
      stopped <= #(latch_delay) 1'b1;

  // DELAY LINE
  assign line_in = !(stopped || hold);

  for (genvar k = 0; k < 16; k++) begin : taps
    always @(line_in)
      tap[k] <= #(tap_step * (k + 1)) line_in;
  end

  // CELLS
  for (genvar k = 0; k < 16; k++) begin : cells
    logic [63:0] level;

    sampler #(.INDEX(k)) cell_sampler (
      .track_line (tap[k]),
      .track_bus  (cal),
      .vin        (vin),
      .bus        (bus),
      .level      (level)
    );

    comparator cell_comparator (
      .level (level),
      .piece (piece),
      .comp  (comp[k]),
      .load  (loads[64*k +: 64])
    );
  end

  // RAMP LOAD
  // Only the comparators that changed are converted, because each conversion is a system call.
  always @(loads) begin
    for (int k = 0; k < 16; k++)
      if (loads[64*k +: 64] !== loads_seen[64*k +: 64] && !$isunknown(loads[64*k +: 64])) begin
        total_load += $bitstoreal(loads[64*k +: 64]) - $bitstoreal(loads_seen[64*k +: 64]);
        loads_seen[64*k +: 64] = loads[64*k +: 64];
      end
    ramp_load = $realtobits(total_load);
  end

  // RAMP AND REFERENCE
  always @(trim or trim_offset)
    if (int'(trim) + trim_offset < 0)
      ramp_trim = 5'd0;
    else if (int'(trim) + trim_offset > 31)
      ramp_trim = 5'd31;
    else
      ramp_trim = 5'(int'(trim) + trim_offset);

  ramp ramp_source (
    .ramp_low (ramp_low),
    .ramp_ref (ramp_ref),
    .trim     (ramp_trim),
    .load     (ramp_load),
    .piece    (piece)
  );

  reference calibration_reference (
    .ref_on  (ref_on),
    .ref_low (ref_low),
    .bus     (bus)
  );
endmodule
