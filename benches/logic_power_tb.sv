// Gate-level stimulus of the synthesised channel logic that dumps its switching over one power window.
`timescale 1ns/1ps

module logic_power_tb;
  localparam real PERIOD           = 4.0;
  localparam real RELEASE          = 9.0;     // reset release, 1 ns before a rising edge
  localparam real COMPARATOR_DELAY = 1.3;     // comparator output after the ramp crossing
  localparam int  SPAN             = 2997;
  localparam int  FIRST_FIRING     = 150;     // counts after the conversion start
  localparam int  FIRING_STEP      = 5;
  localparam int  WINDOW_OFFSET    = 4;
  localparam int  BIAS_COUNTS      = 60;
  localparam int  TIMEOUT_COUNTS   = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] comp = '0;
  logic        window = 1'b0;
  wire         arm, hold, cal, ramp_low, ramp_ref, ref_on, ref_low, valid, cal_done, cal_fail;
  wire  [4:0]  trim;
  wire  [7:0]  code;
  wire  [3:0]  cell_index;
  int          count = 0;
  string       vcd;

  // DUT
  // stopped and line_ready stay low: the line holds through calibration
  channel_logic dut (
    .clk (clk), .rst_n (rst_n), .stopped (1'b0), .line_ready (1'b0), .comp (comp), .span (12'(SPAN)),
    .arm (arm), .hold (hold), .cal (cal), .ramp_low (ramp_low), .ramp_ref (ramp_ref), .ref_on (ref_on),
    .ref_low (ref_low), .trim (trim), .code (code), .cell_index (cell_index), .valid (valid),
    .cal_done (cal_done), .cal_fail (cal_fail)
  );

  // CLOCK AND RESET
  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk)
    count <= count + 1;

  initial #(RELEASE) rst_n = 1'b1;

  // WINDOW
  task automatic open_window();
    $dumpfile(vcd);
    window = 1'b1;
    $dumpvars(1, dut, window);
  endtask

  task automatic close_window();
    window = 1'b0;
    #(PERIOD / 8) $finish;
  endtask

  initial begin
    if (!$value$plusargs("vcd=%s", vcd))
      $fatal(1, "no +vcd=FILE given");

    // The bias-wait window starts at the reset release, so a transistor run of the same stimulus can be
    // compared with it.
    if ($test$plusargs("bias")) begin
      #(RELEASE);
      open_window();
      #(BIAS_COUNTS * PERIOD);
      close_window();
    end
  end

  // CONVERSION
  // The first calibration conversion starts where ramp_ref falls with ramp_low already low; the one-cycle
  // gap of the ramp reset has both low too, but ramp_ref does not fall there.
  int start_count = -1;
  int window_counts;

  initial begin
    if (!$test$plusargs("bias")) begin
      wait (cal === 1'b1);
      @(negedge ramp_ref);
      if (ramp_low !== 1'b0)
        $fatal(1, "ramp_ref fell with ramp_low at %b", ramp_low);
      start_count = count;
      $display("conversion start at %0.1f ns", $realtime);
      repeat (WINDOW_OFFSET) @(posedge clk);
      #(PERIOD - 1.0);
      open_window();

      // +counts=N closes the window after N counts, if the conversion has not ended by then
      if (!$value$plusargs("counts=%d", window_counts))
        window_counts = TIMEOUT_COUNTS;
      fork
        begin
          wait (ramp_low === 1'b1);
          @(posedge clk);
        end
        repeat (window_counts) @(posedge clk);
      join_any
      disable fork;
      #(PERIOD - 1.0);
      $display("window end at %0.1f ns", $realtime);
      close_window();
    end
  end

  // COMPARATORS
  // Cell k fires FIRING_STEP counts after cell k - 1, and all fall once the ramp is pulled low.
  for (genvar k = 0; k < 16; k++) begin : cells
    initial begin
      if (!$test$plusargs("bias")) begin
        wait (start_count >= 0);
        wait (count == start_count + FIRST_FIRING + FIRING_STEP * k);
        #(COMPARATOR_DELAY + 0.05 * k) comp[k] = 1'b1;
        wait (ramp_low === 1'b1);
        #(COMPARATOR_DELAY) comp[k] = 1'b0;
      end
    end
  end

  initial begin
    #(TIMEOUT_COUNTS * PERIOD);
    $fatal(1, "no window closed within %0d counts", TIMEOUT_COUNTS);
  end
endmodule
