// Sample cell: tracks the line through one pole or the calibration bus, and holds each with its own gain.
`timescale 1ns/1ps

module sampler #(
  parameter int INDEX = 0
) (
  input  logic         track_line,   // tap high
  input  logic         track_bus,    // calibration gate closed
  input  logic [319:0] vin,
  input  logic [63:0]  bus,
  output logic [63:0]  level         // on the capacitor
);
  import analog_model::*;

  localparam real PI = 3.14159265358979;

  real          gain;
  real          pedestal;
  real          pedestal_slope;
  real          pedestal_curvature;
  real          tau;
  real          aperture;            // switch open against the tap's fall, s
  real          feedthrough;         // held level change over the pin's while holding
  real          calibration_gain;    // held level per volt of the bus
  real          calibration_pedestal;
  real          held_level = 0.0;    // at the hold
  real          pin_held = 0.0;      // pin at the hold
  real          node = 0.0;          // capacitor, followed through the pole while tracking
  real          node_time = 0.0;
  real          source [5];          // what the switches connect, as the pin's five terms
  real          source_time = 0.0;
  logic [319:0] vin_seen = '0;
  real          vin_terms [5];
  real          vin_time = 0.0;      // the pin's terms run from here
  logic [63:0]  bus_seen = '0;
  real          bus_level = 0.0;
  logic         tracking = 1'b0;
  logic         from_bus = 1'b0;     // the source that the cell tracks or last tracked
  real          last_change = 0.0;
  logic         settled = 1'b0;      // toggles to publish the settled level

  initial begin
    gain               = parameter_value($sformatf("sampler_gain_%0d", INDEX));
    pedestal           = parameter_value($sformatf("sampler_pedestal_v_%0d", INDEX));
    pedestal_slope     = parameter_value("sampler_pedestal_slope");
    pedestal_curvature = parameter_value("sampler_pedestal_curvature");
    // A cell's own pole, where the file gives one, since the line unloads as the cells before it hold.
    if (given($sformatf("sampler_pole_hz_%0d", INDEX)))
      tau = 1.0 / (2.0 * PI * parameter_value($sformatf("sampler_pole_hz_%0d", INDEX)));
    else
      tau = 1.0 / (2.0 * PI * parameter_value("sampler_pole_hz"));
    // A file without an aperture holds at the tap's fall, and one without a feedthrough keeps the held level.
    aperture = given("sampler_aperture_s") ? parameter_value("sampler_aperture_s") : 0.0;
    feedthrough = given($sformatf("sampler_feedthrough_%0d", INDEX)) ?
                  parameter_value($sformatf("sampler_feedthrough_%0d", INDEX)) : 0.0;
    calibration_gain     = parameter_value($sformatf("calibration_gain_%0d", INDEX));
    calibration_pedestal = parameter_value($sformatf("calibration_pedestal_v_%0d", INDEX));
    for (int i = 0; i < 5; i++) begin
      source[i]    = 0.0;
      vin_terms[i] = 0.0;
    end
    level = $realtobits(0.0);
  end

  // Steady response of the pole to gain times the source: the ramp lags by its slope times tau, the sine is
  // attenuated and delayed.
  function real steady(input real time_s);
    real elapsed;
    real omega;
    elapsed = time_s - source_time;
    omega   = 2.0 * PI * source[pin_frequency];
    return gain * (source[pin_level] + source[pin_slope] * (elapsed - tau)
                   + source[pin_amplitude] / $sqrt(1.0 + (omega * tau) ** 2)
                     * $sin(omega * elapsed + source[pin_phase] - $atan(omega * tau)));
  endfunction

  function real pin_at(input real time_s);
    real elapsed;
    elapsed = time_s - vin_time;
    return vin_terms[pin_level] + vin_terms[pin_slope] * elapsed
           + vin_terms[pin_amplitude] * $sin(2.0 * PI * vin_terms[pin_frequency] * elapsed + vin_terms[pin_phase]);
  endfunction

  function real tracked(input real time_s);
    return steady(time_s) + (node - steady(node_time)) * $exp(-(time_s - node_time) / tau);
  endfunction

  // The pedestal is added at the hold, as a function of the input level that the capacitor stands for.
  function real held(input real tracked_level);
    real from_middle;
    from_middle = tracked_level / gain - 0.35;
    return tracked_level + pedestal + pedestal_slope * from_middle + pedestal_curvature * from_middle * from_middle;
  endfunction

  // TRACK AND HOLD
  // At a hold from the line the level is the one tracked an aperture away from the tap's fall, through the source
  // that stood at the fall; a source change inside the aperture is not seen. The bus is a settled DC level when
  // the calibration gates open, so a hold from it takes the bus through the calibration gain and pedestal. While
  // the cell holds, its level follows the pin's travel since the hold by the feedthrough, at each change of VIN:
  // a sine on VIN during the hold is seen only where VIN changes.
  always @(track_line or track_bus or vin or bus or settled) begin
    real time_s;
    real opened;
    real pin_opened;
    time_s     = $realtime * 1e-9;
    opened     = tracked(time_s + aperture);
    pin_opened = pin_at(time_s + aperture);
    if (tracking)
      node = tracked(time_s);
    node_time = time_s;

    if (vin !== vin_seen) begin
      vin_seen = vin;
      vin_time = time_s;
      for (int i = 0; i < 5; i++)
        vin_terms[i] = pin_term(vin, i);
    end
    if (bus !== bus_seen) begin
      bus_seen  = bus;
      bus_level = $bitstoreal(bus);
    end
    for (int i = 0; i < 5; i++)
      source[i] = track_bus ? 0.0 : vin_terms[i];
    if (track_bus)
      source[pin_level] = bus_level;
    source_time = track_bus ? time_s : vin_time;

    if (tracking && !(track_line || track_bus)) begin
      node       = from_bus ? calibration_gain * bus_level + calibration_pedestal : held(opened);
      held_level = node;
      pin_held   = pin_opened;
    end else if (!(track_line || track_bus))
      node = held_level + feedthrough * (pin_at(time_s) - pin_held);
    tracking    = track_line || track_bus;
    if (tracking)
      from_bus = track_bus;
    level       = $realtobits(node);
    last_change = time_s;
  end

  // While tracking, the level is published once more ten time constants after the last change of the source.
  // One timer at a time is kept, because Icarus keeps a cancelled wait in its queue until it expires.
  always begin
    @(track_line or track_bus or vin or bus);
    #0;
    while ((last_change + 10.0 * tau) * 1e9 - $realtime > 0.001)
      #((last_change + 10.0 * tau) * 1e9 - $realtime);
    if (tracking)
      settled = !settled;
  end
endmodule
