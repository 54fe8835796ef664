// Gate-level stimulus of the routed channel logic through calibration and one sampling and conversion event.
`timescale 1ns/1ps

module power_tb;
  localparam real PERIOD           = 4.0;
  localparam real RELEASE          = 9.0;       // reset release, 1 ns before a rising edge
  localparam real LINE_DELAY       = 6.4;       // delay-line input to its last tap
  localparam real COMPARATOR_DELAY = 1.3;       // comparator output after its ramp crossing or reset
  localparam int  SPAN             = 2997;
  localparam real VCAL             = 0.55;
  localparam real VRAMP0           = 0.07;
  localparam real RAMP_UNIT        = 2.2e-3 / 45;   // volts a count for each ramp unit; 2.2 mV at trim 15
  localparam real PEDESTAL         = -0.018;
  localparam real SINE_OFFSET      = 0.35;
  localparam real SINE_AMPLITUDE   = 0.22;
  localparam real SINE_FREQUENCY   = 0.25;      // GHz
  localparam real STEP             = 0.4;       // sampling step, ns
  localparam real ARM_WAIT         = 101.3;     // trigger after arm, off the clock grid
  localparam int  WINDOW_COUNTS    = 268;       // 12 counts to the release and 256 of conversion
  localparam real TIMEOUT          = 60000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        stopped = 1'b0;
  logic        line_ready;
  logic [15:0] comp = '0;
  logic        window = 1'b0;
  wire         arm;
  wire         hold;
  wire         cal;
  wire         ramp_low;
  wire         ramp_ref;
  wire         ref_on;
  wire         ref_low;
  wire  [4:0]  trim;
  wire         cal_done;
  wire         cal_fail;
  string       vcd;
  string       sdf;

  // DUT
  channel_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .stopped    (stopped),
    .line_ready (line_ready),
    .comp       (comp),
    .span       (12'(SPAN)),
    .arm        (arm),
    .hold       (hold),
    .cal        (cal),
    .ramp_low   (ramp_low),
    .ramp_ref   (ramp_ref),
    .ref_on     (ref_on),
    .ref_low    (ref_low),
    .trim       (trim),
    .cal_done   (cal_done),
    .cal_fail   (cal_fail)
  );

  // DELAYS
  initial
    if ($value$plusargs("sdf=%s", sdf))
      $sdf_annotate(sdf, dut);

  // CLOCK AND RESET
  always #(PERIOD / 2) clk = ~clk;

  initial #(RELEASE) rst_n = 1'b1;

  // LINE
  // The armed latch stops the line at the trigger and is cleared with arm; the last tap follows the line's
  // input, NOR(latch, hold), by the line's delay.
  logic trigger = 1'b0;

  always @(posedge trigger or negedge arm)
    if (!arm)
      stopped <= 1'b0;
    else
      stopped <= 1'b1;

  assign #(LINE_DELAY) line_ready = !(stopped || hold);

  // HELD LEVELS
  // A cell holds the calibration reference when its calibration gates open, and the input at its tap when the
  // line stops.
  real held [16];
  real trigger_time;

  always @(negedge cal)
    for (int k = 0; k < 16; k++)
      held[k] = (ref_low ? VCAL / 4 : VCAL) + PEDESTAL + 0.002 * ((7 * k) % 5 - 2);

  always @(posedge stopped) begin
    trigger_time = $realtime;
    for (int k = 0; k < 16; k++)
      held[k] = SINE_OFFSET + SINE_AMPLITUDE * $sin(6.283185307 * SINE_FREQUENCY * (trigger_time + STEP * k))
                + PEDESTAL + 0.002 * ((7 * k) % 5 - 2);
  end

  // COMPARATORS
  // The ramp starts where ramp_ref falls with ramp_low low. Each comparator rises half a period after the edge of
  // the count where the ramp passes its cell's level, so that no edge meets the Gray bus as it changes, and all
  // fall once the ramp is pulled low.
  real release_time;

  always @(negedge ramp_ref)
    if (ramp_low === 1'b0)
      release_time = $realtime;

  for (genvar k = 0; k < 16; k++) begin : cells
    int crossing;

    always @(negedge ramp_ref)
      if (ramp_low === 1'b0) begin
        crossing = $rtoi((held[k] - VRAMP0) / (RAMP_UNIT * (30 + trim))) + 1;
        if (crossing < 256) begin
          #((crossing < 1 ? 1 : crossing) * PERIOD + PERIOD / 2);
          if (ramp_low === 1'b0)
            comp[k] <= 1'b1;
        end
      end

    always @(posedge ramp_low)
      #(COMPARATOR_DELAY) comp[k] <= 1'b0;
  end

  // EVENT
  initial begin
    if (!$value$plusargs("vcd=%s", vcd))
      $fatal(1, "no +vcd=FILE given");
    wait (cal_done === 1'b1 || cal_fail === 1'b1);
    if (cal_fail !== 1'b0)
      $fatal(1, "calibration failed at %0.1f ns with trim %0d", $realtime, trim);
    $display("calibrated at %0.1f ns, trim %0d", $realtime, trim);
    wait (arm === 1'b1);
    #(ARM_WAIT);

    // WINDOW
    // From the trigger through the conversion, as long as the analog part's window.
    $dumpfile(vcd);
    $dumpvars(0, dut, window);
    window  = 1'b1;
    trigger = 1'b1;
    $display("window from %0.1f ns", $realtime);
    #(WINDOW_COUNTS * PERIOD);
    window = 1'b0;
    $display("window to %0.1f ns, release at %0.1f ns", $realtime, release_time);
    #(PERIOD / 8);
    $finish;
  end

  initial begin
    #(TIMEOUT);
    $fatal(1, "no event within %0.0f ns", TIMEOUT);
  end
endmodule
