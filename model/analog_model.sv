// Parameter file and real-value packing shared by the blocks of the channel model.
`timescale 1ns/1ps

package analog_model;
  string names [$];
  real   values [$];
  bit    loaded = 1'b0;

  // NAMES
  function automatic bit known(input string name);
    string fixed [] = '{
      "clock_period_s", "vcal_v", "vramp0_v", "tap_step_s", "first_tap_delay_s", "units_n0",
      "ramp_capacitance_f", "ramp_unit_current_a", "ramp_reset_error_v", "ramp_curvature",
      "sampler_pedestal_slope", "sampler_pedestal_curvature", "sampler_pole_hz", "sampler_aperture_s",
      "comparator_offset_v_at_0p1", "comparator_offset_v_at_0p35", "comparator_offset_v_at_0p6",
      "comparator_delay_s_at_0p1", "comparator_delay_s_at_0p35", "comparator_delay_s_at_0p6",
      "comparator_ramp_load_f", "reference_ratio", "reference_bus_error_v"};
    foreach (fixed[i])
      if (name == fixed[i])
        return 1'b1;
    for (int b = 0; b < 5; b++)
      if (name == $sformatf("ramp_bit_current_a_%0d", b))
        return 1'b1;
    for (int k = 0; k < 16; k++)
      if (name == $sformatf("sampler_gain_%0d", k) || name == $sformatf("sampler_pedestal_v_%0d", k) ||
          name == $sformatf("sampler_pole_hz_%0d", k) || name == $sformatf("sampler_feedthrough_%0d", k) ||
          name == $sformatf("calibration_gain_%0d", k) || name == $sformatf("calibration_pedestal_v_%0d", k))
        return 1'b1;
    return 1'b0;
  endfunction

  // FILE
  // A line is "name value" in SI units; '#' starts a comment.
  // A line up to its first '#' or line end.
  function automatic string without_comment(input string line);
    int cut = line.len();
    for (int i = line.len() - 1; i >= 0; i--)
      if (line[i] == "#" || line[i] == 8'd10 || line[i] == 8'd13)
        cut = i;
    return line.substr(0, cut - 1);
  endfunction

  function automatic void load();
    string path;
    string line;
    string name;
    string rest;
    real   value;
    int    file;
    int    number = 0;
    int    fields;

    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "model: no +parameters=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open the parameter file %s", path);

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      number++;
      line = without_comment(line);
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name == "")
        continue;
      if (fields != 2)
        $fatal(1, "model: %s line %0d is not 'name value': %s", path, number, line);
      if (!known(name))
        $fatal(1, "model: %s line %0d names an unknown parameter %s", path, number, name);
      foreach (names[i])
        if (names[i] == name)
          $fatal(1, "model: %s line %0d gives %s a second time", path, number, name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);
    loaded = 1'b1;
  endfunction

  function automatic bit given(input string name);
    if (!loaded)
      load();
    foreach (names[i])
      if (names[i] == name)
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic real parameter_value(input string name);
    if (!loaded)
      load();
    foreach (names[i])
      if (names[i] == name)
        return values[i];
    $fatal(1, "model: the parameter file gives no %s", name);
    return 0.0;
  endfunction

  // QUADRATIC THROUGH THE THREE INPUT LEVELS
  function real through_levels(input real level, input real at_0p1, input real at_0p35, input real at_0p6);
    return at_0p1 * (level - 0.35) * (level - 0.6) / ((0.1 - 0.35) * (0.1 - 0.6))
           + at_0p35 * (level - 0.1) * (level - 0.6) / ((0.35 - 0.1) * (0.35 - 0.6))
           + at_0p6 * (level - 0.1) * (level - 0.35) / ((0.6 - 0.1) * (0.6 - 0.35));
  endfunction

  // RAMP SEGMENT
  // The ramp is published one quadratic piece at a time, v = level + slope t + bend t^2 / 2 from start, in one
  // vector, so that a comparator never sees half of an update.
  function logic [255:0] segment(input real start, input real level, input real slope, input real bend);
    return {$realtobits(start), $realtobits(level), $realtobits(slope), $realtobits(bend)};
  endfunction

  function real segment_start(input logic [255:0] piece);
    return $bitstoreal(piece[255:192]);
  endfunction

  function real segment_level(input logic [255:0] piece);
    return $bitstoreal(piece[191:128]);
  endfunction

  function real segment_slope(input logic [255:0] piece);
    return $bitstoreal(piece[127:64]);
  endfunction

  function real segment_bend(input logic [255:0] piece);
    return $bitstoreal(piece[63:0]);
  endfunction

  function real segment_at(input logic [255:0] piece, input real time_s);
    real elapsed;
    elapsed = time_s - segment_start(piece);
    return segment_level(piece) + segment_slope(piece) * elapsed + 0.5 * segment_bend(piece) * elapsed * elapsed;
  endfunction

  // PIN SIGNAL
  // VIN from the moment of each update: level + slope t + amplitude sin(2 pi frequency t + phase).
  localparam int pin_level     = 0;
  localparam int pin_slope     = 1;
  localparam int pin_amplitude = 2;
  localparam int pin_frequency = 3;
  localparam int pin_phase     = 4;

  function logic [319:0] pin(input real level, input real slope = 0.0, input real amplitude = 0.0,
                             input real frequency = 0.0, input real phase = 0.0);
    return {$realtobits(phase), $realtobits(frequency), $realtobits(amplitude), $realtobits(slope),
            $realtobits(level)};
  endfunction

  function real pin_term(input logic [319:0] signal, input int term);
    return $bitstoreal(signal[64*term +: 64]);
  endfunction
endpackage
