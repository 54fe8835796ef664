// Calibration reference: VCAL, or the divider's tap on the calibration bus.
`timescale 1ns/1ps

module reference (
  input  logic        ref_on,
  input  logic        ref_low,
  output logic [63:0] bus
);
  import analog_model::*;

  real vcal;
  real ratio;
  real bus_error;   // at VCAL/4, left when the gates open

  initial begin
    vcal      = parameter_value("vcal_v");
    ratio     = parameter_value("reference_ratio");
    bus_error = parameter_value("reference_bus_error_v");
  end

  always @(ref_on or ref_low or vcal)
    if (ref_low !== 1'b1)
      bus = $realtobits(vcal);
    else if (ref_on === 1'b1)
      bus = $realtobits(ratio * vcal + bus_error);
    else
      bus = $realtobits(0.0);
endmodule
