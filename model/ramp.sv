// Ramp: (N0 + TRIM) unit currents into Cramp and the comparators' load, reset to VSS and then to VRAMP0.
`timescale 1ns/1ps

module ramp (
  input  logic         ramp_low,
  input  logic         ramp_ref,
  input  logic [4:0]   trim,
  input  logic [63:0]  load,       // capacitance added by tripped comparators
  output logic [255:0] piece       // present segment of the ramp voltage
);
  import analog_model::*;

  real  capacitance;
  real  unit_current;
  real  units;
  real  bit_current [5];
  real  vramp0;
  real  reset_error;
  real  curvature;
  real  full_conversion;      // 256 counts
  real  release_time = 0.0;
  real  start = 0.0;          // present segment
  real  level = 0.0;
  real  slope = 0.0;
  real  bend = 0.0;
  logic running = 1'b0;

  initial begin
    capacitance     = parameter_value("ramp_capacitance_f");
    unit_current    = parameter_value("ramp_unit_current_a");
    units           = parameter_value("units_n0");
    for (int b = 0; b < 5; b++)
      bit_current[b] = parameter_value($sformatf("ramp_bit_current_a_%0d", b));
    vramp0          = parameter_value("vramp0_v");
    reset_error     = parameter_value("ramp_reset_error_v");
    curvature       = parameter_value("ramp_curvature");
    full_conversion = 256.0 * parameter_value("clock_period_s");
    piece           = segment(0.0, 0.0, 0.0, 0.0);
  end

  function real source_current();
    real current;
    current = units * unit_current;
    for (int b = 0; b < 5; b++)
      if (trim[b])
        current += bit_current[b];
    return current;
  endfunction

  // C dV/dt = I (1 + curvature t / full conversion), with t from the release and C stepping at each trip.
  always @(ramp_low or ramp_ref or trim or load) begin
    real time_s;
    real elapsed;
    real current;
    real total;
    time_s  = $realtime * 1e-9;
    elapsed = time_s - start;
    level   = level + slope * elapsed + 0.5 * bend * elapsed * elapsed;
    start   = time_s;

    if (ramp_low !== 1'b0) begin
      running = 1'b0;
      level   = 0.0;
      slope   = 0.0;
      bend    = 0.0;
    end else if (ramp_ref !== 1'b0) begin
      running = 1'b0;
      level   = vramp0 + reset_error;
      slope   = 0.0;
      bend    = 0.0;
    end else begin
      if (!running)
        release_time = time_s;
      running = 1'b1;
      current = source_current();
      total   = capacitance + $bitstoreal(load);
      slope   = current * (1.0 + curvature * (time_s - release_time) / full_conversion) / total;
      bend    = current * curvature / full_conversion / total;
    end
    piece = segment(start, level, slope, bend);
  end
endmodule
