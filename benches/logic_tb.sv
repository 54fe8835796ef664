// Self-checking bench of the channel logic around the real-number channel model.
`timescale 1ns/1ps

module logic_tb;
  import analog_model::*;

  localparam int  SPAN           = 2997;
  localparam real PI             = 3.14159265358979;
  localparam real SINE_FREQUENCY = 250e6;
  localparam real SINE_AMPLITUDE = 0.22;
  localparam real SINE_OFFSET    = 0.35;
  localparam real TRIGGER_WIDTH  = 3.0;       // ns
  localparam real TIMEOUT        = 100000.0;  // ns for one calibration

  // DUT
  logic         rst_n = 1'b1;
  logic         trigger = 1'b0;
  logic [319:0] vin;
  logic [11:0]  span = 12'(SPAN);
  int           trim_offset = 0;
  logic         clk;
  logic [15:0]  tap;
  logic [4:0]   trim;
  logic [7:0]   code;
  logic [3:0]   cell_index;
  logic         valid;
  logic         cal_done;
  logic         cal_fail;

  channel_model model (
    .rst_n       (rst_n),
    .trigger     (trigger),
    .vin         (vin),
    .span        (span),
    .trim_offset (trim_offset),
    .clk         (clk),
    .tap         (tap),
    .trim        (trim),
    .code        (code),
    .cell_index  (cell_index),
    .valid       (valid),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail)
  );

  wire        arm      = model.arm;
  wire        hold     = model.hold;
  wire        cal      = model.cal;
  wire        ramp_low = model.ramp_low;
  wire        ramp_ref = model.ramp_ref;
  wire        ref_on   = model.ref_on;
  wire        ref_low  = model.ref_low;
  wire        stopped  = model.stopped;
  wire        line_in  = model.line_in;
  wire [15:0] comp     = model.comp;
  wire [26:0] outputs  = {arm, hold, cal, ramp_low, ramp_ref, ref_on, ref_low, trim, code, cell_index, valid,
                          cal_done, cal_fail};

  // MODEL VALUES
  real period;
  real period_s;
  real vcal;
  real ratio;
  real bus_error;
  real ramp_start;
  real first_tap;
  real tap_step;
  real units;
  real capacitance;
  real curvature;
  real unit_current;
  real bit_current [5];
  real nominal_unit;
  real nominal_bit [5];
  real offset [3];
  real delay [3];
  real pedestal_slope;
  real pedestal_curvature;
  real gain_set [16];
  real pedestal_set [16];
  real nominal_calibration_gain [16];
  real nominal_calibration_pedestal [16];
  real calibration_gain_set [16];
  real calibration_pedestal_set [16];
  real delay_set [16];          // a cell's comparator delay when positive, the model's otherwise
  real nominal_gain [16];
  real nominal_pedestal [16];
  real held [16];

  initial begin
    period             = parameter_value("clock_period_s") * 1e9;
    period_s           = parameter_value("clock_period_s");
    vcal               = parameter_value("vcal_v");
    ratio              = parameter_value("reference_ratio");
    bus_error          = parameter_value("reference_bus_error_v");
    ramp_start         = parameter_value("vramp0_v") + parameter_value("ramp_reset_error_v");
    first_tap          = parameter_value("first_tap_delay_s") * 1e9;
    tap_step           = parameter_value("tap_step_s") * 1e9;
    units              = parameter_value("units_n0");
    capacitance        = parameter_value("ramp_capacitance_f");
    curvature          = parameter_value("ramp_curvature");
    nominal_unit       = parameter_value("ramp_unit_current_a");
    offset[0]          = parameter_value("comparator_offset_v_at_0p1");
    offset[1]          = parameter_value("comparator_offset_v_at_0p35");
    offset[2]          = parameter_value("comparator_offset_v_at_0p6");
    delay[0]           = parameter_value("comparator_delay_s_at_0p1");
    delay[1]           = parameter_value("comparator_delay_s_at_0p35");
    delay[2]           = parameter_value("comparator_delay_s_at_0p6");
    pedestal_slope     = parameter_value("sampler_pedestal_slope");
    pedestal_curvature = parameter_value("sampler_pedestal_curvature");
    for (int b = 0; b < 5; b++)
      nominal_bit[b] = parameter_value($sformatf("ramp_bit_current_a_%0d", b));
    for (int k = 0; k < 16; k++) begin
      nominal_gain[k]     = parameter_value($sformatf("sampler_gain_%0d", k));
      nominal_pedestal[k] = parameter_value($sformatf("sampler_pedestal_v_%0d", k));
      gain_set[k]         = nominal_gain[k];
      pedestal_set[k]     = nominal_pedestal[k];
      nominal_calibration_gain[k]     = parameter_value($sformatf("calibration_gain_%0d", k));
      nominal_calibration_pedestal[k] = parameter_value($sformatf("calibration_pedestal_v_%0d", k));
      calibration_gain_set[k]         = nominal_calibration_gain[k];
      calibration_pedestal_set[k]     = nominal_calibration_pedestal[k];
      delay_set[k]        = 0.0;
      held[k]             = 0.0;
    end
    unit_current = nominal_unit;
    for (int b = 0; b < 5; b++)
      bit_current[b] = nominal_bit[b];
  end

  // The bench changes the model's values between cases, and predicts codes from the same values.
  event cells_changed;
  event ramp_changed;

  always @(ramp_changed) begin
    model.ramp_source.unit_current = unit_current;
    for (int b = 0; b < 5; b++)
      model.ramp_source.bit_current[b] = bit_current[b];
  end

  for (genvar k = 0; k < 16; k++) begin : cell_access
    always @(cells_changed) begin
      model.cells[k].cell_sampler.gain     = gain_set[k];
      model.cells[k].cell_sampler.pedestal = pedestal_set[k];
      model.cells[k].cell_sampler.calibration_gain     = calibration_gain_set[k];
      model.cells[k].cell_sampler.calibration_pedestal = calibration_pedestal_set[k];
      for (int i = 0; i < 3; i++)
        model.cells[k].cell_comparator.delay[i] = delay_set[k] > 0.0 ? delay_set[k] : delay[i];
    end

    always @(model.cells[k].level)
      held[k] = $bitstoreal(model.cells[k].level);
  end

  task automatic apply_values();
    -> cells_changed;
    -> ramp_changed;
    #(0.001);
  endtask

  task automatic scale_ramp(input real factor);
    unit_current = factor * nominal_unit;
    for (int b = 0; b < 5; b++)
      bit_current[b] = factor * nominal_bit[b];
  endtask

  // PREDICTION
  // Codes from the equations of the model without the comparators' ramp load, which moves a late code by well
  // under one code, so a summed difference may differ from the prediction by a code or two.
  function real held_level(input int k, input real level);
    real from_middle;
    from_middle = level - 0.35;
    return gain_set[k] * level + pedestal_set[k] + pedestal_slope * from_middle
           + pedestal_curvature * from_middle * from_middle;
  endfunction

  function real ramp_slope(input int trim_value);
    real current;
    current = units * unit_current;
    for (int b = 0; b < 5; b++)
      if (trim_value[b])
        current += bit_current[b];
    return current / capacitance;
  endfunction

  // Time from the release to the comparator's output, in clock periods; negative for a cell high at release.
  function real firing(input real level, input real slope, input real comparator_delay);
    real trip;
    real rise;
    real bend;
    trip = level + through_levels(level, offset[0], offset[1], offset[2]);
    if (trip <= ramp_start)
      return -1.0;
    rise = trip - ramp_start;
    bend = slope * curvature / (256.0 * period_s);
    return (2.0 * rise / (slope + $sqrt(slope * slope + 2.0 * bend * rise)) + comparator_delay) / period_s;
  endfunction

  function real cell_delay(input int k, input real level);
    return delay_set[k] > 0.0 ? delay_set[k] : through_levels(level, delay[0], delay[1], delay[2]);
  endfunction

  function int predicted_code(input int k, input real level, input real slope);
    real cycles;
    cycles = firing(level, slope, cell_delay(k, level));
    if (cycles < 0.0)
      return 0;
    if (cycles >= 255.0)
      return 255;
    return int'($floor(cycles));
  endfunction

  function real bus_level(input bit low);
    return low ? ratio * vcal + bus_error : vcal;
  endfunction

  // A cell holds the bus through its calibration gate with a gain and pedestal of its own.
  function real bus_held(input int k, input bit low);
    return calibration_gain_set[k] * bus_level(low) + calibration_pedestal_set[k];
  endfunction

  function int predicted_sum(input int trim_value, input bit low);
    int total;
    total = 0;
    for (int k = 0; k < 16; k++)
      total += predicted_code(k, bus_held(k, low), ramp_slope(trim_value));
    return total;
  endfunction

  function int predicted_difference(input int trim_value);
    return predicted_sum(trim_value, 1'b0) - predicted_sum(trim_value, 1'b1);
  endfunction

  function bit predicted_extreme(input int trim_value);
    int value;
    for (int level = 0; level < 2; level++)
      for (int k = 0; k < 16; k++) begin
        value = predicted_code(k, bus_held(k, level[0]), ramp_slope(trim_value));
        if (value == 0 || value == 255)
          return 1'b1;
      end
    return 1'b0;
  endfunction

  function real continuous_difference(input real slope);
    real total;
    total = 0.0;
    for (int k = 0; k < 16; k++)
      total += firing(bus_held(k, 1'b0), slope, cell_delay(k, bus_held(k, 1'b0)))
               - firing(bus_held(k, 1'b1), slope, cell_delay(k, bus_held(k, 1'b1)));
    return total;
  endfunction

  // Unit current that puts the ideal trim at the given value, with exactly binary trim bits.
  task automatic aim_ramp(input real ideal_trim);
    real low;
    real high;
    real middle;
    low  = 1e4;
    high = 1e8;
    for (int i = 0; i < 80; i++) begin
      middle = $sqrt(low * high);
      if (continuous_difference(middle) > real'(span))
        low = middle;
      else
        high = middle;
    end
    unit_current = middle * capacitance / (units + ideal_trim);
    for (int b = 0; b < 5; b++)
      bit_current[b] = (1 << b) * unit_current;
  endtask

  // The search's trials and result from the predicted sums.
  int expected_trials [8];
  int expected_trial_count;
  int expected_trim;
  bit expected_done;

  task automatic predict_search();
    int result;
    int candidate;
    int low_difference;
    int high_difference;
    result = 0;
    expected_trial_count = 0;
    for (int b = 4; b >= 0; b--) begin
      candidate = result | (1 << b);
      expected_trials[expected_trial_count] = candidate;
      expected_trial_count++;
      if (predicted_difference(candidate) >= int'(span))
        result = candidate;
    end
    if (result == 31) begin
      expected_trim = 31;
      expected_done = 1'b0;
      return;
    end
    if (result == 0) begin
      expected_trials[expected_trial_count] = 0;
      expected_trial_count++;
    end
    low_difference  = predicted_difference(result);
    high_difference = predicted_difference(result + 1);
    expected_done   = low_difference >= int'(span) && high_difference < int'(span) && !predicted_extreme(result)
                      && !predicted_extreme(result + 1);
    expected_trim   = (expected_done && low_difference + high_difference > 2 * int'(span)) ? result + 1 : result;
  endtask

  // RELEASE MONITOR
  int  conversions = 0;
  real release_time = 0.0;
  real last_release = 0.0;
  real last_finish = 0.0;
  real longest_gap = 0.0;       // from a finish to the next release
  int  released_while_tracking = 0;
  int  expected [16];
  int  observed_trim [40];
  bit  observed_low [40];
  int  observed_count = 0;
  int  divider_off_in_calibration = 0;
  int  divider_on_in_event = 0;

  always @(negedge ramp_ref)
    if (ramp_low === 1'b0 && rst_n === 1'b1) begin
      conversions++;
      release_time = $realtime;
      if (conversions > 1 && release_time - last_finish > longest_gap)
        longest_gap = release_time - last_finish;
      last_release = release_time;
      if (tap !== 16'h0000 || cal !== 1'b0)
        released_while_tracking++;
      if (cal_done !== 1'b1) begin
        if (ref_on !== 1'b1)
          divider_off_in_calibration++;
        check_settle();
        if (observed_count < 40) begin
          observed_trim[observed_count] = trim;
          observed_low[observed_count]  = ref_low;
        end
        observed_count++;
      end else if (ref_on !== 1'b0)
        divider_on_in_event++;
      for (int k = 0; k < 16; k++)
        expected[k] = predicted_code(k, held[k], ramp_slope(trim));
    end

  int conversion_cycles = 0;
  bit after_calibration_finish = 1'b0;   // and the divider on since

  always @(posedge ramp_low)
    if (rst_n === 1'b1 && conversions > 0) begin
      conversion_cycles        = int'($floor(($realtime - release_time) / period + 0.5));
      last_finish              = $realtime;
      after_calibration_finish = (ref_on === 1'b1);
    end

  always @(negedge ref_on)
    after_calibration_finish = 1'b0;

  // SEARCH MONITOR
  // The RTL's trial differences, printed beside the predicted ones. The search keeps each difference less
  // SPAN, so the bench's SPAN is added back.
  int observed_differences [8];
  int difference_count = 0;

  always @(posedge model.logic_top.search.busy) begin
    @(negedge clk);
    if (model.logic_top.search.phase == 2'd1 && difference_count < 8) begin
      observed_differences[difference_count] = int'(model.logic_top.search.excess) + int'(span);
      difference_count++;
    end
  end

  // RAMP SWITCH MONITOR
  bit  reset_applied = 1'b0;
  bit  monitor_on = 1'b0;
  int  both_high = 0;
  int  short_reset = 0;
  int  no_gap = 0;
  int  released_from_low = 0;
  int  shortest_reference = 1 << 20;
  int  releases = 0;
  int  reference_cycles = 0;
  int  gap_cycles = 0;
  int  late_calibration_starts = 0;
  int  shortest_calibration_gap = 1 << 20;   // cycles from a finish to the next calibration release
  int  longest_calibration_gap = 0;
  int  gap;
  logic last_low = 1'b1;
  logic last_ref = 1'b0;

  always @(ramp_low or ramp_ref)
    if (reset_applied && ramp_low === 1'b1 && ramp_ref === 1'b1)
      both_high++;

  // Sampled on the rising clock edge, so each sample is the level held through the cycle that just ended.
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
        if (after_calibration_finish && cal_done !== 1'b1) begin
          if (reference_cycles != 32)
            late_calibration_starts++;
          gap = int'((last_release - last_finish) / period);
          if (gap < shortest_calibration_gap)
            shortest_calibration_gap = gap;
          if (gap > longest_calibration_gap)
            longest_calibration_gap = gap;
        end
        after_calibration_finish = 1'b0;
      end
      reference_cycles = (ramp_ref === 1'b1) ? reference_cycles + 1 : 0;
      last_low = ramp_low;
      last_ref = ramp_ref;
    end

  // CALIBRATION BUS MONITOR
  // The bus level may change only at a conversion's finish, where the ramp reset starts and the gates close,
  // and never while they are already closed. Before each calibration conversion the gates stay closed on a
  // steady bus for at least 32 cycles, and the conversion follows their opening within four.
  int          bus_switched_elsewhere = 0;
  int          bus_switched_while_tracking = 0;
  int          gates_open_at_finish = 0;
  int          gates_closed_in_event = 0;
  int          short_settles = 0;
  int          late_releases = 0;
  int          shortest_settle = 1 << 20;
  int          early_divider = 0;
  int          divider_late_off = 0;
  real         cal_rise = 0.0;
  real         cal_fall = 0.0;
  real         bus_change = 0.0;
  real         reset_release = 0.0;
  real         divider_fall = 0.0;
  logic        previous_ref_low = 1'b0;
  logic        previous_ref_on = 1'b0;
  logic        previous_ramp_low = 1'b1;
  logic        previous_cal = 1'b0;
  logic [63:0] previous_bus = '0;

  always @(model.bus)
    bus_change = $realtime;

  always @(negedge clk) begin
    if (monitor_on && rst_n === 1'b1 && $realtime - reset_release > 4.0 * period) begin
      if (ref_low !== previous_ref_low || model.bus !== previous_bus) begin
        if (!(previous_ramp_low === 1'b0 && ramp_low === 1'b1))
          bus_switched_elsewhere++;
        if (previous_cal !== 1'b0)
          bus_switched_while_tracking++;
      end
      if (previous_ramp_low === 1'b0 && ramp_low === 1'b1 && previous_ref_on === 1'b1 && cal !== 1'b1)
        gates_open_at_finish++;
    end
    previous_ref_low  = ref_low;
    previous_ref_on   = ref_on;
    previous_ramp_low = ramp_low;
    previous_cal      = cal;
    previous_bus      = model.bus;
  end

  always @(posedge cal) begin
    cal_rise = $realtime;
    if (cal_done === 1'b1)
      gates_closed_in_event++;
  end

  always @(negedge cal)
    cal_fall = $realtime;

  // At a calibration release: the gates' last closing against the latest change of the bus.
  task automatic check_settle();
    real settled_from;
    int  settle;
    settled_from = bus_change > cal_rise ? bus_change : cal_rise;
    settle       = int'((cal_fall - settled_from) / period);
    if (settle < shortest_settle)
      shortest_settle = settle;
    if (cal !== 1'b0 || cal_fall < cal_rise || cal_fall - settled_from < 32.0 * period - 0.01)
      short_settles++;
    if ($realtime - cal_fall > 4.0 * period + 0.01)
      late_releases++;
  endtask

  always @(posedge rst_n)
    reset_release = $realtime;

  always @(negedge ref_on)
    divider_fall = $realtime;

  // The divider comes on only at the end of a bias wait of 256 cycles.
  always @(posedge ref_on)
    if (monitor_on && $realtime - (reset_release > divider_fall ? reset_release : divider_fall) < 256.0 * period)
      early_divider++;

  always @(posedge cal_done)
    fork
      begin
        #(3.0 * period);
        if (ref_on !== 1'b0)
          divider_late_off++;
      end
    join_none

  // OUTPUT MONITORS
  int  unknown_outputs = 0;
  int  valid_in_calibration = 0;
  int  line_reopened = 0;
  real last_hold_fall = 0.0;
  bit  cal_done_seen = 1'b0;
  real cal_done_time = 0.0;

  always @(outputs)
    if (reset_applied && $isunknown(outputs))
      unknown_outputs++;

  always @(posedge clk or negedge clk)
    if (reset_applied && $isunknown(outputs))
      unknown_outputs++;

  // The line input may rise only because hold fell, never because the latch cleared.
  always @(posedge line_in)
    if (reset_applied && $realtime - last_hold_fall > 0.01)
      line_reopened++;

  always @(posedge cal_done) begin
    cal_done_seen = 1'b1;
    cal_done_time = $realtime;
  end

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

  // COMPARATOR PULSES IN THE READOUT
  // While pulse_in_readout is set, every comparator input of the logic is driven low and then high for half a
  // nanosecond each at six moments of each readout, the first right after the finish, so that every cell
  // register sees a rising edge whatever its comparator is doing.
  bit pulse_in_readout = 1'b0;
  int pulsed_readouts = 0;

  always @(posedge ramp_low)
    if (pulse_in_readout && rst_n === 1'b1)
      pulsed_readouts++;

  for (genvar k = 0; k < 16; k++) begin : comparator_pulse
    always @(posedge ramp_low)
      if (pulse_in_readout && rst_n === 1'b1)
        for (int i = 0; i < 6; i++) begin
          #(i == 0 ? 0.2 + 0.15 * k : 3.0 * period - 1.0);
          force model.logic_top.cells[k].register.comp = 1'b0;
          #(0.5);
          force model.logic_top.cells[k].register.comp = 1'b1;
          #(0.5);
          release model.logic_top.cells[k].register.comp;
        end
  end

  // CELL REGISTER MONITOR
  // From just after a finish until the registers are preset again, no code or pre-fired flag may change.
  int register_changes = 0;

  always @(posedge ramp_low)
    if (monitor_on && rst_n === 1'b1) begin
      logic [127:0] codes_at_finish;
      logic [15:0]  prefired_at_finish;
      #(0.1);
      codes_at_finish    = model.logic_top.codes;
      prefired_at_finish = model.logic_top.prefired;
      while (model.logic_top.preset !== 1'b1 && rst_n === 1'b1) begin
        @(negedge clk);
        if (model.logic_top.preset !== 1'b1 && rst_n === 1'b1
            && (model.logic_top.codes !== codes_at_finish || model.logic_top.prefired !== prefired_at_finish)) begin
          register_changes++;
          break;
        end
      end
    end

  // WINDOW MONITOR
  real tap_fall [16];

  for (genvar k = 0; k < 16; k++) begin : tap_monitor
    always @(negedge tap[k])
      tap_fall[k] = $realtime;
  end

  // CASE REPORTING
  int failures = 0;
  int early_end_misses = 0;

  task automatic report(input string name, input bit pass);
    if (!pass) begin
      $display("FAIL %s", name);
      failures++;
    end else
      $display("pass %s", name);
  endtask

  task automatic wait_for_calibration();
    real deadline;
    deadline = $realtime + TIMEOUT;
    while (cal_done !== 1'b1 && cal_fail !== 1'b1 && $realtime < deadline)
      @(negedge clk);
  endtask

  task automatic restart();
    rst_n = 1'b0;
    repeat (8) @(negedge clk);
    apply_values();
    cal_done_seen    = 1'b0;
    conversions      = 0;
    longest_gap      = 0.0;
    observed_count   = 0;
    difference_count = 0;
    rst_n = 1'b1;
  endtask

  // One start-up calibration, checked against the predicted trials, result and flags; a negative wanted trim
  // takes the predicted one.
  int calibration_cycles = -1;   // from the reset release to CAL_DONE

  task automatic check_calibration(input string name, input int wanted_trim, input bit wanted_done,
                                   input bit precondition);
    bit trials_match;
    bit differences_match;
    restart();
    predict_search();
    wait_for_calibration();
    #(4.0 * period);
    trials_match = (observed_count == 2 * expected_trial_count);
    for (int i = 0; i < expected_trial_count && i < 20; i++)
      trials_match &= observed_trim[2 * i] == expected_trials[i] && observed_trim[2 * i + 1] == expected_trials[i]
                      && observed_low[2 * i] == 1'b0 && observed_low[2 * i + 1] == 1'b1;
    differences_match = (difference_count == expected_trial_count);
    for (int i = 0; i < difference_count && i < expected_trial_count; i++)
      differences_match &= observed_differences[i] - predicted_difference(expected_trials[i]) <= 2
                           && predicted_difference(expected_trials[i]) - observed_differences[i] <= 2;
    calibration_cycles = cal_done_seen ? int'((cal_done_time - reset_release) / period + 0.5) : -1;
    $display("  %s: trim %0d (predicted %0d, wanted %0d), cal_done %b cal_fail %b, %0d conversions, %0d cycles",
             name, trim, expected_trim, wanted_trim, cal_done, cal_fail, conversions, calibration_cycles);
    for (int i = 0; i < expected_trial_count; i++)
      $display("    trial %0d at trim %0d: difference %0d, predicted %0d against span %0d", i,
               expected_trials[i], i < difference_count ? observed_differences[i] : -9999,
               predicted_difference(expected_trials[i]), span);
    report(name, precondition && trials_match && differences_match && trim === 5'(expected_trim)
           && (wanted_trim < 0 || expected_trim == wanted_trim) && expected_done == wanted_done
           && cal_done === wanted_done && cal_fail === !wanted_done);
  endtask

  // The same calibration twice, the second time with the comparators pulsed through every readout; the trials,
  // their differences and the result must be exactly those of the first.
  task automatic check_pulsed_calibration(input string name);
    int plain_differences [8];
    int plain_count;
    int plain_trim;
    int plain_conversions;
    bit plain_done;
    bit same;
    string verdict;
    restart();
    wait_for_calibration();
    #(4.0 * period);
    plain_count       = difference_count;
    plain_trim        = trim;
    plain_conversions = conversions;
    plain_done        = cal_done;
    for (int i = 0; i < 8; i++)
      plain_differences[i] = observed_differences[i];

    pulse_in_readout = 1'b1;
    restart();
    wait_for_calibration();
    #(4.0 * period);
    pulse_in_readout = 1'b0;
    same = plain_done && cal_done === 1'b1 && trim == plain_trim && conversions == plain_conversions
           && difference_count == plain_count;
    for (int i = 0; i < plain_count && i < 8; i++)
      same &= observed_differences[i] == plain_differences[i];
    verdict = same ? "equal" : "changed";
    $display("  %s: trim %0d against %0d unpulsed, %0d conversions against %0d, differences %s", name, trim,
             plain_trim, conversions, plain_conversions, verdict);
    report(name, same);
  endtask

  // Triggers at a given delay after a rising clock edge once the latch is armed; passes when the readout
  // matches the prediction within one code, in cell order, after exactly one new conversion, with every cell
  // sampled at its place after TRIGGER.
  real level_set [16];
  bit  use_levels = 1'b0;
  real trigger_time = 0.0;
  bit  window_in_place;

  task automatic capture_event(input real phase, output bit pass, output int worst_error);
    real deadline;
    int  first_burst;
    int  first_conversion;
    int  error;
    int  latest_code;
    pass = 1'b1;
    worst_error = 0;
    window_in_place = 1'b1;
    if (use_levels)
      vin = pin(level_set[0]);
    else
      vin = pin(SINE_OFFSET, 0.0, SINE_AMPLITUDE, SINE_FREQUENCY, 0.0);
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
    repeat (4) @(posedge clk);
    #(phase);
    trigger = 1'b1;
    trigger_time = $realtime;
    fork
      #(TRIGGER_WIDTH) trigger = 1'b0;
      if (use_levels)
        for (int k = 1; k < 16; k++) begin
          #(trigger_time + first_tap + (k - 0.5) * tap_step - $realtime);
          vin = pin(level_set[k]);
        end
    join
    deadline = $realtime + 3000.0;
    while (bursts == first_burst && $realtime < deadline)
      @(negedge clk);
    for (int k = 0; k < 16; k++)
      if (tap_fall[k] - (trigger_time + first_tap + k * tap_step) > 0.0015
          || tap_fall[k] - (trigger_time + first_tap + k * tap_step) < -0.0015)
        window_in_place = 1'b0;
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
    if (worst_error > 1) begin
      pass = 1'b0;
      for (int k = 0; k < 16; k++)
        $display("    cell %0d: held %.4f V, read %0d, predicted %0d", k, held[k], readout[k], expected[k]);
    end
    if (latest_code < 250 && (conversion_cycles < latest_code + 1 || conversion_cycles > latest_code + 5))
      early_end_misses++;
  endtask

  task automatic compare_pulsed_event(output bit same);
    int    plain [16];
    bit    pass;
    int    worst;
    string verdict;
    capture_event(1.0, pass, worst);
    same = pass;
    for (int k = 0; k < 16; k++)
      plain[k] = readout[k];
    pulse_in_readout = 1'b1;
    capture_event(1.0, pass, worst);
    pulse_in_readout = 1'b0;
    same &= pass;
    for (int k = 0; k < 16; k++)
      same &= readout[k] == plain[k];
    verdict = same ? "equal" : "changed";
    $display("  pulsed event: cells 3 to 5 read %0d %0d %0d, 11 to 13 read %0d %0d %0d, codes %s", readout[3],
             readout[4], readout[5], readout[11], readout[12], readout[13], verdict);
    if (!same)
      for (int k = 0; k < 16; k++)
        $display("    cell %0d: %0d pulsed, %0d unpulsed", k, readout[k], plain[k]);
  endtask

  // Input level that puts cell k's trip point at the given voltage, found by bisection on the held level.
  function real level_for_trip(input int k, input real trip_voltage);
    real low;
    real high;
    real middle;
    real trip;
    low  = -0.2;
    high = 0.8;
    for (int i = 0; i < 60; i++) begin
      middle = 0.5 * (low + high);
      trip   = held_level(k, middle) + through_levels(held_level(k, middle), offset[0], offset[1], offset[2]);
      if (trip < trip_voltage)
        low = middle;
      else
        high = middle;
    end
    return middle;
  endfunction

  // WATCHDOG
  initial begin
    #(3000000.0);
    $display("FAIL bench_finished_in_time");
    failures++;
    $display("failures = %0d", failures);
    $finish;
  end

  // CASES
  initial begin
    bit  pass;
    bit  all_pass;
    bit  all_in_place;
    int  worst;
    int  worst_all;
    int  first_conversion;
    int  first_burst;
    int  tie_trim;
    int  late_cell;
    int  upper_difference;
    int  lower_difference;
    real deadline;
    real release_delay;
    real settle_ps;

    vin = pin(SINE_OFFSET);

    // RESET
    #(1.0);
    rst_n = 1'b0;
    reset_applied = 1'b1;
    #(0.1);
    report("reset_outputs_known_at_once", !$isunknown(outputs));
    #(20.0);
    report("reset_outputs_known", !$isunknown(outputs) && hold === 1'b1 && arm === 1'b0 && cal === 1'b0
           && ramp_low === 1'b1 && ramp_ref === 1'b0 && ref_on === 1'b0 && ref_low === 1'b0 && valid === 1'b0
           && cal_done === 1'b0 && cal_fail === 1'b0);
    monitor_on = 1'b1;

    // CALIBRATION
    check_calibration("calibration_nominal_ramp", -1, 1'b1, 1'b1);
    $display("  nominal calibration: %0d cycles (%.2f us) from reset release to CAL_DONE", calibration_cycles,
             calibration_cycles * period * 1e-3);
    scale_ramp(0.8);
    check_calibration("calibration_slow_ramp", -1, 1'b1, 1'b1);
    scale_ramp(1.25);
    check_calibration("calibration_fast_ramp", -1, 1'b1, 1'b1);

    // TWO-POINT SEARCH RESULTS
    aim_ramp(0.3);
    check_calibration("search_result_0", 0, 1'b1, 1'b1);
    report("search_result_0_measures_trim_0", conversions == 12);
    aim_ramp(0.7);
    check_calibration("search_result_1_from_0", 1, 1'b1, 1'b1);
    aim_ramp(12.3);
    check_calibration("search_result_12", 12, 1'b1, 1'b1);
    report("search_result_12_measures_no_extra_trial", conversions == 10);
    aim_ramp(15.3);
    check_calibration("search_result_15", 15, 1'b1, 1'b1);
    aim_ramp(15.7);
    check_calibration("search_result_16_from_15", 16, 1'b1, 1'b1);
    aim_ramp(16.3);
    check_calibration("search_result_16", 16, 1'b1, 1'b1);
    aim_ramp(30.7);
    check_calibration("search_result_31", 31, 1'b1, 1'b1);
    aim_ramp(31.6);
    check_calibration("search_above_31_fails_at_31", 31, 1'b0, 1'b1);
    aim_ramp(-0.6);
    check_calibration("search_below_0_fails", 0, 1'b0, 1'b1);

    // At ss the first trial's VCAL codes clip at 255 while the decision is still right.
    aim_ramp(25.3);
    check_calibration("first_trial_clips_at_255", 25, 1'b1,
                      predicted_sum(16, 1'b0) == 16 * 255 && predicted_difference(16) >= int'(span));

    // With equal cells every difference is a multiple of 16, so a span halfway between two trims is a tie.
    for (int k = 0; k < 16; k++) begin
      gain_set[k]                 = 1.0;
      pedestal_set[k]             = -0.018;
      calibration_gain_set[k]     = 1.0;
      calibration_pedestal_set[k] = -0.018;
    end
    scale_ramp(1.0);
    tie_trim = -1;
    for (int t = 10; t < 22 && tie_trim < 0; t++) begin
      upper_difference = predicted_difference(t);
      lower_difference = predicted_difference(t + 1);
      if (upper_difference > lower_difference && (upper_difference + lower_difference) % 2 == 0) begin
        tie_trim = t;
        span = 12'((upper_difference + lower_difference) / 2);
      end
    end
    $display("  tie between trims %0d and %0d at span %0d", tie_trim, tie_trim + 1, span);
    check_calibration("calibration_tie_goes_to_lower_trim", tie_trim, 1'b1, tie_trim >= 0);
    span = 12'(SPAN);
    for (int k = 0; k < 16; k++) begin
      gain_set[k]                 = nominal_gain[k];
      pedestal_set[k]             = nominal_pedestal[k];
      calibration_gain_set[k]     = nominal_calibration_gain[k];
      calibration_pedestal_set[k] = nominal_calibration_pedestal[k];
    end
    check_calibration("calibration_nominal_again", -1, 1'b1, 1'b1);

    // COMPARATORS PULSED IN THE CALIBRATION READOUTS
    // With the ramp of the clipping case the first VCAL conversion ends on the count with no cell fired, so
    // every cell register would take a comparator edge in its readout if loading went on after the finish.
    aim_ramp(25.3);
    check_pulsed_calibration("calibration_pulsed_readout_with_clipped_cells");
    scale_ramp(1.0);
    check_pulsed_calibration("calibration_pulsed_readout");

    // EVENTS
    // TRIGGER swept over one clock period in 250 ps steps.
    all_pass = 1'b1;
    all_in_place = 1'b1;
    worst_all = 0;
    for (int i = 0; i < 16; i++) begin
      capture_event(0.25 * i, pass, worst);
      $display("  trigger %.2f ns after the clock edge: worst code error %0d, window %s", 0.25 * i, worst,
               window_in_place ? "in place" : "moved");
      if (i == 0)
        report("event_codes_in_cell_order", pass);
      all_pass &= pass;
      all_in_place &= window_in_place;
      if (worst > worst_all)
        worst_all = worst;
    end
    report("trigger_phase_sweep_every_event_converts", all_pass);
    report("trigger_phase_sweep_within_one_code", all_pass && worst_all <= 1);
    report("window_follows_trigger", all_in_place);
    report("conversion_ends_once_all_fired", early_end_misses == 0);

    // PRE-FIRED AND OVER-RANGE CELLS
    // Cells 3 to 5 are far below the ramp start, 7 to 9 just below it, 11 to 13 above the ramp's top.
    use_levels = 1'b1;
    for (int k = 0; k < 16; k++)
      level_set[k] = 0.3;
    for (int k = 3; k <= 5; k++)
      level_set[k] = 0.0;
    for (int k = 7; k <= 9; k++)
      level_set[k] = level_for_trip(k, ramp_start - 0.001);
    for (int k = 11; k <= 13; k++)
      level_set[k] = 0.75;
    capture_event(1.0, pass, worst);
    $display("  cells 3 to 5 read %0d %0d %0d, 7 to 9 read %0d %0d %0d, 11 to 13 read %0d %0d %0d", readout[3],
             readout[4], readout[5], readout[7], readout[8], readout[9], readout[11], readout[12], readout[13]);
    report("below_ramp_start_reads_0", pass && readout[3] == 0 && readout[4] == 0 && readout[5] == 0
           && expected[9] == 0 && readout[9] == 0);
    report("above_ramp_top_reads_255", pass && readout[12] == 255 && readout[13] == 255);
    release_delay = release_time - (trigger_time + first_tap + 9 * tap_step);

    // A slow comparator of a cell below the ramp start rises during the last cycles of the reset, after the
    // synchroniser has been sampled for the start.
    all_pass = 1'b1;
    late_cell = 9;
    for (int i = 0; i < 6; i++) begin
      settle_ps = (0.5 + 0.75 * i) * period;
      delay_set[late_cell] = (release_delay - settle_ps) * 1e-9;
      apply_values();
      capture_event(1.0, pass, worst);
      $display("  cell %0d's comparator %.1f ns before the release: reads %0d", late_cell, settle_ps,
               readout[late_cell]);
      all_pass &= pass && readout[late_cell] == 0;
    end
    delay_set[late_cell] = 0.0;
    apply_values();
    report("below_ramp_start_late_comparator_reads_0", all_pass);

    // COMPARATORS PULSED IN THE EVENT READOUTS
    // Each event twice, the second time pulsed: first with cells above the ramp's top, so that the count
    // runs out, then with every cell firing.
    pass = 1'b1;
    for (int run = 0; run < 2; run++) begin
      if (run == 1)
        for (int k = 11; k <= 13; k++)
          level_set[k] = 0.3;
      compare_pulsed_event(all_pass);
      pass &= all_pass;
    end
    report("event_pulsed_readout_codes_unchanged", pass);
    use_levels = 1'b0;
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
    pass &= (conversions == first_conversion) && (bursts == first_burst) && (stopped === 1'b0)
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
    pass &= (stopped === 1'b0) && (arm === 1'b1) && (conversions == first_conversion) && (bursts == first_burst);
    trigger = 1'b0;
    #(10.0);
    capture_event(2.5, all_pass, worst);
    report("trigger_high_at_arming_ignored", pass && all_pass);

    // DEAD BIAS: THE RAMP NEVER RISES, EVERY CODE 255
    scale_ramp(0.0);
    restart();
    wait_for_calibration();
    pass = (cal_fail === 1'b1);
    #(20000.0);
    $display("  dead bias: cal_fail %b, trim %0d, %0d conversions, longest gap %.0f ns", cal_fail, trim,
             conversions, longest_gap);
    report("all_codes_255_fail", pass && cal_fail === 1'b1 && !cal_done_seen);
    report("retry_after_bias_wait", conversions > 12 && longest_gap >= (256 + 32) * period);

    scale_ramp(1.0);
    apply_values();
    predict_search();
    deadline = $realtime + TIMEOUT;
    while (cal_done !== 1'b1 && $realtime < deadline)
      @(negedge clk);
    report("recovery_after_fault", cal_done === 1'b1 && cal_fail === 1'b0 && trim === 5'(expected_trim));

    // COMPARATORS STUCK HIGH: EVERY CODE 0
    force model.comp = 16'hffff;
    restart();
    wait_for_calibration();
    pass = (cal_fail === 1'b1);
    #(12000.0);
    report("all_codes_0_fail", pass && cal_fail === 1'b1 && !cal_done_seen);
    release model.comp;

    // ONE DEAD COMPARATOR: THE OTHER CELLS BRACKET SPAN, BUT THE FINAL PAIR HOLDS CODES OF 255
    force model.comp[5] = 1'b0;
    restart();
    wait_for_calibration();
    $display("  cell 5 dead: trim %0d, cal_done %b, cal_fail %b after %0d conversions", trim, cal_done, cal_fail,
             conversions);
    report("one_dead_comparator_fails", cal_fail === 1'b1 && cal_done !== 1'b1 && conversions == 10);
    release model.comp[5];
    restart();
    wait_for_calibration();
    report("recovery_after_stuck_comparators", cal_done === 1'b1 && trim === 5'(expected_trim));

    // WHOLE-RUN CHECKS
    $display("  shortest VRAMP0 reset %0d cycles over %0d releases, shortest bus settle %0d cycles",
             shortest_reference, releases, shortest_settle);
    $display("  calibration finish to next release %0d to %0d cycles", shortest_calibration_gap,
             longest_calibration_gap);
    report("ramp_switches_never_both_high", both_high == 0 && no_gap == 0);
    report("ramp_reset_32_cycles_before_conversion", short_reset == 0 && released_from_low == 0
           && shortest_reference >= 32 && shortest_reference < (1 << 20));
    report("bus_switched_at_finish_only", bus_switched_elsewhere == 0 && bus_switched_while_tracking == 0);
    report("gates_close_at_calibration_finish", gates_open_at_finish == 0 && gates_closed_in_event == 0);
    report("cells_track_bus_32_cycles_then_convert", short_settles == 0 && late_releases == 0
           && shortest_settle >= 32 && shortest_settle < (1 << 20));
    report("calibration_conversion_starts_once_ramp_ready", late_calibration_starts == 0
           && longest_calibration_gap > 0);
    report("divider_on_only_while_calibrating", divider_off_in_calibration == 0 && divider_on_in_event == 0
           && early_divider == 0 && divider_late_off == 0);
    report("release_only_while_holding", released_while_tracking == 0);
    report("line_not_reopened_by_latch_clear", line_reopened == 0);
    report("rearm_after_readout_and_ramp_reset", early_rearm == 0 && rearms > 10);
    report("valid_only_for_event_readouts", valid_in_calibration == 0);
    report("no_unknown_output_after_reset", unknown_outputs == 0);
    report("cell_registers_hold_through_readout", register_changes == 0 && pulsed_readouts >= 22);

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
