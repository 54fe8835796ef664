// Directed testbench of the channel logic around a behavioural stand-in for the analog blocks.
`timescale 1ns/1ps

module tb_channel_logic;
  // STAND-IN CONSTANTS
  localparam real PERIOD           = 4.0;
  localparam real STEP             = 0.1;       // analog update
  localparam real VRAMP0           = 0.07;
  localparam real SLOPE_NOMINAL    = 0.55e-3;   // V/ns at TRIM 15 and process 1
  localparam real UNITS            = 30.0;      // N0
  localparam real COMPARATOR_DELAY = 1.3;
  localparam real TAP_DELAY        = 0.4;
  localparam real GATE_DELAY       = 0.1;
  localparam real LATCH_DELAY      = 0.15;
  localparam real TAU_LOW          = 3.0;
  localparam real TAU_REF          = 10.0;
  localparam real VCAL             = 0.55;
  localparam real PI               = 3.14159265358979;
  localparam int  TARGET           = 218;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        trigger = 1'b0;
  logic        latch_q = 1'b0;
  logic        line_in;
  logic [15:0] tap;
  logic [15:0] comp_raw = '0;
  logic [15:0] comp = '0;
  logic [7:0]  target = 8'(TARGET);
  logic [27:0] in_bits;
  logic [24:0] out_bits;

  assign in_bits = {target, comp, tap[15], latch_q, rst_n, clk};

  channel_logic dut (.in_bits(in_bits), .out_bits(out_bits));

  wire       arm        = out_bits[0];
  wire       hold       = out_bits[1];
  wire       cal        = out_bits[2];
  wire       ramp_low   = out_bits[3];
  wire       ramp_ref   = out_bits[4];
  wire [4:0] trim       = out_bits[9:5];
  wire [7:0] code       = out_bits[17:10];
  wire [3:0] cell_index = out_bits[21:18];
  wire       valid      = out_bits[22];
  wire       cal_done   = out_bits[23];
  wire       cal_fail   = out_bits[24];

  always #(PERIOD / 2) clk = ~clk;

  // ANALOG STAND-IN
  real ramp = 0.0;
  real process = 1.0;
  real vcell [16];
  real offset [16];
  real forced_level [16];
  bit  forced [16];
  bit  comp_dead = 1'b0;
  bit  comp_stuck = 1'b0;
  real vin_center = 0.35;
  real vin_amplitude = 0.22;
  real vin_frequency = 0.25;   // GHz
  real vin;
  real lowest_off = 1e9;   // comparators change only when the ramp crosses one of these
  real highest_on = -1e9;
  bit  refresh = 1'b1;   // forces one comparison pass after a change of the stand-in's settings

  function automatic real slope(input int trim_value);
    return SLOPE_NOMINAL * process * (UNITS + trim_value) / (UNITS + 15.0);
  endfunction

  function automatic real vin_at(input real t);
    return vin_center + vin_amplitude * $sin(2.0 * PI * vin_frequency * t);
  endfunction

  // The update grid sits half a step off the clock edges, so a comparator never fires on a clock edge.
  initial begin
    for (int k = 0; k < 16; k++) begin
      vcell[k] = 0.3;
      offset[k] = 0.0;
      forced_level[k] = 0.0;
      forced[k] = 1'b0;
    end
    #(STEP / 2);
    forever begin
      if (!$isunknown(out_bits[9:1])) begin
        if (ramp_low)
          ramp = (ramp < 1e-12) ? 0.0 : ramp * $exp(-STEP / TAU_LOW);
        else if (ramp_ref)
          ramp = (ramp > VRAMP0 - 1e-12 && ramp < VRAMP0 + 1e-12) ? VRAMP0
                 : VRAMP0 + (ramp - VRAMP0) * $exp(-STEP / TAU_REF);
        else
          ramp = ramp + slope(trim) * STEP;
      end
      if (cal === 1'b1 || tap !== 16'h0000 || ramp > lowest_off || ramp <= highest_on || refresh) begin
        vin = vin_at($realtime);
        lowest_off = 1e9;
        highest_on = -1e9;
        for (int k = 0; k < 16; k++) begin
          if (cal === 1'b1)
            vcell[k] = VCAL + offset[k];
          else if (tap[k] === 1'b1)
            vcell[k] = (forced[k] ? forced_level[k] : vin) + offset[k];
          comp_raw[k] = comp_stuck || (!comp_dead && ramp > vcell[k]);
          if (!comp_stuck && !comp_dead) begin
            if (comp_raw[k] && vcell[k] > highest_on)
              highest_on = vcell[k];
            if (!comp_raw[k] && vcell[k] < lowest_off)
              lowest_off = vcell[k];
          end
        end
        refresh = 1'b0;
      end
      #(STEP);
    end
  end

  always @(comp_raw)
    comp <= #(COMPARATOR_DELAY) comp_raw;

  // ARMED LATCH AND DELAY LINE
  always @(posedge trigger or negedge arm)
    if (arm !== 1'b1)
      latch_q <= #(LATCH_DELAY) 1'b0;
    else
      latch_q <= #(LATCH_DELAY) 1'b1;

  assign #(GATE_DELAY) line_in = ~(latch_q | hold);

  for (genvar k = 0; k < 16; k++) begin : line
    assign #(TAP_DELAY * (k + 1)) tap[k] = line_in;
  end

  // EXPECTED CODES
  // Emulates the update grid: the ramp moves once a step from the first half step after release.
  function automatic int expected_code(input real level, input real start, input real rate);
    real steps;
    real fire;
    int  result;
    if (comp_stuck || level < start)
      return 0;
    if (comp_dead)
      return 255;
    steps  = $floor((level - start) / (rate * STEP)) + 1.0;
    fire   = STEP / 2 + (steps - 1.0) * STEP + COMPARATOR_DELAY;
    result = int'($floor(fire / PERIOD));
    return (result > 255) ? 255 : result;
  endfunction

  function automatic int predicted_sum(input int trim_value);
    int total = 0;
    for (int k = 0; k < 16; k++)
      total += expected_code(VCAL + offset[k], VRAMP0, slope(trim_value));
    return total;
  endfunction

  function automatic int nearest_trim();
    int best = 0;
    int best_distance = 1 << 20;
    int distance;
    for (int t = 0; t < 32; t++) begin
      distance = predicted_sum(t) - 16 * int'(target);
      if (distance < 0)
        distance = -distance;
      if (distance < best_distance) begin
        best = t;
        best_distance = distance;
      end
    end
    return best;
  endfunction

  // RELEASE MONITOR
  int  conversions = 0;
  real release_time = 0.0;
  real last_release = 0.0;
  real longest_gap = 0.0;
  int  released_while_tracking = 0;
  int  expected [16];

  always @(negedge ramp_ref)
    if (ramp_low === 1'b0 && rst_n === 1'b1) begin
      conversions++;
      release_time = $realtime;
      if (conversions > 1 && release_time - last_release > longest_gap)
        longest_gap = release_time - last_release;
      last_release = release_time;
      if (tap !== 16'h0000 || cal !== 1'b0)
        released_while_tracking++;
      for (int k = 0; k < 16; k++)
        expected[k] = expected_code(vcell[k], ramp, slope(trim));
    end

  int conversion_cycles = 0;

  always @(posedge ramp_low)
    if (rst_n === 1'b1 && conversions > 0)
      conversion_cycles = int'($floor(($realtime - release_time) / PERIOD + 0.5));

  // RAMP SWITCH MONITOR
  bit  reset_applied = 1'b0;
  // Sampled on the rising clock edge, so each sample is the level held through the cycle that just ended.
  bit  monitor_on = 1'b0;
  int  both_high = 0;
  int  short_reset = 0;
  int  no_gap = 0;
  int  released_from_low = 0;
  int  shortest_reference = 1 << 20;
  int  releases = 0;
  int  reference_cycles = 0;
  int  gap_cycles = 0;
  logic last_low = 1'b1;
  logic last_ref = 1'b0;

  always @(ramp_low or ramp_ref)
    if (reset_applied && ramp_low === 1'b1 && ramp_ref === 1'b1)
      both_high++;

  always @(posedge clk)
    if (monitor_on && rst_n === 1'b1) begin
      if (last_low === 1'b1 && ramp_ref === 1'b1)
        no_gap++;
      if (ramp_low === 1'b0 && ramp_ref === 1'b0 && (last_low === 1'b1 || gap_cycles > 0))
        gap_cycles++;
      else
        gap_cycles = 0;
      if (gap_cycles > 1)
        released_from_low++;
      if (last_ref === 1'b1 && ramp_ref === 1'b0 && ramp_low === 1'b0) begin
        releases++;
        if (reference_cycles < 32)
          short_reset++;
        if (reference_cycles < shortest_reference)
          shortest_reference = reference_cycles;
      end
      reference_cycles = (ramp_ref === 1'b1) ? reference_cycles + 1 : 0;
      last_low = ramp_low;
      last_ref = ramp_ref;
    end

  // OUTPUT MONITORS
  int  unknown_outputs = 0;
  int  valid_in_calibration = 0;
  int  line_reopened = 0;
  real last_hold_fall = 0.0;
  bit  cal_done_seen = 1'b0;

  always @(out_bits)
    if (reset_applied && $isunknown(out_bits))
      unknown_outputs++;

  always @(posedge clk)
    if (reset_applied && $isunknown(out_bits))
      unknown_outputs++;

  // The line input may rise only because hold fell, never because the latch cleared.
  always @(posedge line_in)
    if (reset_applied && $realtime - last_hold_fall > GATE_DELAY + 0.01)
      line_reopened++;

  always @(posedge cal_done)
    cal_done_seen = 1'b1;

  // READOUT MONITOR
  int readout_index = 0;
  int bursts = 0;
  int burst_length = 0;
  int order_errors = 0;
  int readout [16];

  always @(negedge clk)
    if (valid === 1'b1) begin
      if (cal_done !== 1'b1)
        valid_in_calibration++;
      if (readout_index < 16) begin
        if (cell_index !== 4'(readout_index))
          order_errors++;
        readout[readout_index] = code;
      end
      readout_index++;
    end else if (readout_index != 0) begin
      burst_length = readout_index;
      readout_index = 0;
      bursts++;
    end

  // RE-ARM MONITOR
  int early_rearm = 0;
  int rearms = 0;

  // Re-arming must wait for the readout and for 32 cycles of the ramp at VRAMP0.
  always @(negedge hold) begin
    last_hold_fall = $realtime;
    if (rst_n === 1'b1 && reset_applied) begin
      rearms++;
      if (valid !== 1'b0 || readout_index != 0 || ramp_ref !== 1'b1 || reference_cycles < 32)
        early_rearm++;
    end
  end

  // CASE REPORTING
  int failures = 0;
  int early_end_misses = 0;

  task automatic report(input string name, input bit pass);
    if (pass)
      $display("PASS %s", name);
    else begin
      $display("FAIL %s", name);
      failures++;
    end
  endtask

  task automatic wait_for_calibration(input real timeout);
    real deadline = $realtime + timeout;
    while (cal_done !== 1'b1 && cal_fail !== 1'b1 && $realtime < deadline)
      @(negedge clk);
  endtask

  task automatic restart(input real process_factor);
    process = process_factor;
    rst_n = 1'b0;
    repeat (8) @(negedge clk);
    cal_done_seen = 1'b0;
    conversions = 0;
    longest_gap = 0.0;
    rst_n = 1'b1;
  endtask

  task automatic check_calibration(input string name, input real process_factor, input bit precondition);
    int expected_trim;
    restart(process_factor);
    wait_for_calibration(20000.0);
    expected_trim = nearest_trim();
    $display("  %s: trim %0d, expected %0d, sums %0d %0d %0d against %0d, %0d conversions", name, trim,
             expected_trim, predicted_sum(expected_trim - 1), predicted_sum(expected_trim),
             predicted_sum(expected_trim + 1), 16 * int'(target), conversions);
    report(name, precondition && cal_done === 1'b1 && cal_fail === 1'b0 && trim === 5'(expected_trim)
           && conversions == 6);
  endtask

  // Triggers at a given delay after a rising clock edge once the latch is armed; pass when the readout
  // matches the stand-in within one code, in cell order, after exactly one new conversion.
  task automatic capture_event(input real phase, output bit pass, output int worst_error);
    real deadline;
    real trigger_time;
    int  first_burst;
    int  first_conversion;
    int  error;
    int  latest_code;
    pass = 1'b1;
    worst_error = 0;
    deadline = $realtime + 5000.0;
    while (arm !== 1'b1 && $realtime < deadline)
      @(negedge clk);
    if (arm !== 1'b1) begin
      pass = 1'b0;
      worst_error = 999;
      return;
    end
    first_burst = bursts;
    first_conversion = conversions;
    order_errors = 0;
    @(posedge clk);
    #(phase);
    trigger = 1'b1;
    trigger_time = $realtime;
    #(3.0);
    trigger = 1'b0;
    deadline = $realtime + 3000.0;
    while (bursts == first_burst && $realtime < deadline)
      @(negedge clk);
    if (bursts != first_burst + 1 || conversions != first_conversion + 1 || burst_length != 16
        || order_errors != 0 || release_time < trigger_time) begin
      pass = 1'b0;
      worst_error = 999;
      return;
    end
    latest_code = 0;
    for (int k = 0; k < 16; k++) begin
      if (expected[k] > latest_code)
        latest_code = expected[k];
      error = readout[k] - expected[k];
      if (error < 0)
        error = -error;
      if (error > worst_error)
        worst_error = error;
    end
    if (worst_error > 1)
      pass = 1'b0;
    if (latest_code < 250 && (conversion_cycles < latest_code + 1 || conversion_cycles > latest_code + 5))
      early_end_misses++;
  endtask

  // WATCHDOG
  initial begin
    #(400000.0);
    $display("FAIL bench_finished_in_time");
    failures++;
    $display("failures = %0d", failures);
    $fatal(1, "logic bench did not finish");
  end

  // CASES
  initial begin
    bit pass;
    bit all_pass;
    int worst;
    int worst_all;
    int first_conversion;
    int first_burst;
    bit latch_stayed_clear;
    int upper_code;
    int lower_code;
    int tie_trim;
    real deadline;

    // RESET
    tie_trim = -1;
    #(1.0);
    rst_n = 1'b0;
    #(2.0);
    reset_applied = 1'b1;
    #(18.0);
    report("reset_outputs_known", !$isunknown(out_bits) && hold === 1'b1 && arm === 1'b0 && cal === 1'b0
           && ramp_low === 1'b1 && ramp_ref === 1'b0 && valid === 1'b0 && cal_done === 1'b0
           && cal_fail === 1'b0);
    monitor_on = 1'b1;

    // CALIBRATION
    for (int k = 0; k < 16; k++)
      offset[k] = 0.004 * ((k * 7) % 5 - 2);
    check_calibration("calibration_nominal_ramp", 1.0, 1'b1);
    check_calibration("calibration_slow_ramp", 0.8, 1'b1);
    check_calibration("calibration_fast_ramp", 1.25, 1'b1);

    // With equal cells every sum is a multiple of 16, so a target halfway between two codes is a tie.
    for (int k = 0; k < 16; k++)
      offset[k] = 0.0;
    process = 1.0;
    for (int t = 12; t < 20; t++) begin
      upper_code = expected_code(VCAL, VRAMP0, slope(t));
      lower_code = expected_code(VCAL, VRAMP0, slope(t + 1));
      if (tie_trim < 0 && upper_code > lower_code && (upper_code + lower_code) % 2 == 0) begin
        tie_trim = t;
        target = 8'((upper_code + lower_code) / 2);
      end
    end
    $display("  tie between trims %0d and %0d at target %0d", tie_trim, tie_trim + 1, target);
    check_calibration("calibration_tie_goes_to_lower_trim", 1.0, tie_trim >= 0);
    target = 8'(TARGET);
    for (int k = 0; k < 16; k++)
      offset[k] = 0.004 * ((k * 7) % 5 - 2);
    check_calibration("calibration_nominal_again", 1.0, 1'b1);

    // EVENTS
    all_pass = 1'b1;
    worst_all = 0;
    for (int i = 0; i < 8; i++) begin
      capture_event(0.5 * i, pass, worst);
      $display("  trigger %.1f ns after the clock edge: worst code error %0d", 0.5 * i, worst);
      if (i == 0)
        report("event_codes_in_cell_order", pass);
      all_pass &= pass;
      if (worst > worst_all)
        worst_all = worst;
    end
    report("trigger_phase_sweep_within_one_code", all_pass && worst_all <= 1);
    report("conversion_ends_once_all_fired", early_end_misses == 0);

    // PRE-FIRED AND OVER-RANGE CELLS
    forced[3] = 1'b1;
    forced_level[3] = 0.04;
    forced[5] = 1'b1;
    forced_level[5] = 0.069;
    forced[12] = 1'b1;
    forced_level[12] = -0.05;
    forced[9] = 1'b1;
    forced_level[9] = 0.70;
    capture_event(1.0, pass, worst);
    $display("  cells 3 5 12 read %0d %0d %0d, cell 9 reads %0d", readout[3], readout[5], readout[12],
             readout[9]);
    report("below_ramp_start_reads_0", pass && readout[3] == 0 && readout[5] == 0 && readout[12] == 0);
    report("above_ramp_top_reads_255", pass && readout[9] == 255);
    for (int k = 0; k < 16; k++)
      forced[k] = 1'b0;
    capture_event(2.0, pass, worst);

    // TRIGGER BEFORE ARM
    deadline = $realtime + 2000.0;
    while (hold !== 1'b0 && $realtime < deadline)
      @(negedge clk);
    #(3.0);
    first_conversion = conversions;
    first_burst = bursts;
    pass = (arm === 1'b0);
    trigger = 1'b1;
    #(2.0);
    trigger = 1'b0;
    #(400.0);
    pass &= (conversions == first_conversion) && (bursts == first_burst) && (latch_q === 1'b0)
            && (arm === 1'b1);
    capture_event(1.5, all_pass, worst);
    report("trigger_before_arm_ignored", pass && all_pass);

    // TRIGGER HIGH AT ARMING
    deadline = $realtime + 2000.0;
    while (hold !== 1'b0 && $realtime < deadline)
      @(negedge clk);
    #(2.0);
    trigger = 1'b1;
    first_conversion = conversions;
    first_burst = bursts;
    pass = (arm === 1'b0);
    deadline = $realtime + 2000.0;
    while (arm !== 1'b1 && $realtime < deadline)
      @(negedge clk);
    #(400.0);
    latch_stayed_clear = (latch_q === 1'b0);
    pass &= latch_stayed_clear && (arm === 1'b1) && (conversions == first_conversion) && (bursts == first_burst);
    trigger = 1'b0;
    #(10.0);
    capture_event(2.5, all_pass, worst);
    report("trigger_high_at_arming_ignored", pass && all_pass);

    // COMPARATORS NEVER FIRE
    comp_dead = 1'b1;
    refresh = 1'b1;
    restart(1.0);
    wait_for_calibration(20000.0);
    pass = (cal_fail === 1'b1);
    #(12000.0);
    $display("  dead comparators: cal_fail %b, trim %0d, %0d conversions, longest gap %.0f ns", cal_fail, trim,
             conversions, longest_gap);
    report("all_codes_255_fail", pass && cal_fail === 1'b1 && !cal_done_seen);
    report("retry_after_bias_wait", conversions > 5 && longest_gap >= 256 * PERIOD);

    comp_dead = 1'b0;
    refresh = 1'b1;
    deadline = $realtime + 20000.0;
    while (cal_done !== 1'b1 && $realtime < deadline)
      @(negedge clk);
    report("recovery_after_fault", cal_done === 1'b1 && cal_fail === 1'b0 && trim === 5'(nearest_trim()));

    // COMPARATORS STUCK HIGH
    comp_stuck = 1'b1;
    refresh = 1'b1;
    restart(1.0);
    wait_for_calibration(20000.0);
    pass = (cal_fail === 1'b1);
    #(12000.0);
    report("all_codes_0_fail", pass && cal_fail === 1'b1 && !cal_done_seen);
    comp_stuck = 1'b0;

    // WHOLE-RUN CHECKS
    $display("  shortest VRAMP0 reset %0d cycles over %0d releases", shortest_reference, releases);
    report("ramp_switches_never_both_high", both_high == 0 && no_gap == 0);
    report("ramp_reset_32_cycles_before_conversion", short_reset == 0 && released_from_low == 0
           && shortest_reference >= 32 && shortest_reference < (1 << 20));
    report("release_only_while_holding", released_while_tracking == 0);
    report("line_not_reopened_by_latch_clear", line_reopened == 0);
    report("rearm_after_readout_and_ramp_reset", early_rearm == 0 && rearms > 10);
    report("valid_only_for_event_readouts", valid_in_calibration == 0);
    report("no_unknown_output_after_reset", unknown_outputs == 0);

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "logic bench failed");
    $finish;
  end
endmodule
