// Comparator: trips when the ramp passes the cell level plus its offset, and drives COMP one delay later.
`timescale 1ns/1ps

module comparator (
  input  logic [63:0]  level,
  input  logic [255:0] piece,   // ramp
  output logic         comp,
  output logic [63:0]  load     // added to the ramp once tripped
);
  import analog_model::*;

  localparam real HYSTERESIS = 1e-6;   // covers the rounding of a crossing time to the picosecond

  real          offset [3];
  real          delay [3];
  real          ramp_load;
  logic [63:0]  level_seen = '0;
  logic [255:0] piece_seen = '0;
  real          cell_level = 0.0;
  real          trip_level = 0.0;
  real          ramp_start = 0.0;    // present ramp segment
  real          ramp_level = 0.0;
  real          ramp_slope = 0.0;
  real          ramp_bend = 0.0;
  real          wait_s;
  real          output_time;
  real          last_output = 0.0;   // ns
  logic         tripped = 1'b0;

  initial begin
    offset[0] = parameter_value("comparator_offset_v_at_0p1");
    offset[1] = parameter_value("comparator_offset_v_at_0p35");
    offset[2] = parameter_value("comparator_offset_v_at_0p6");
    delay[0]  = parameter_value("comparator_delay_s_at_0p1");
    delay[1]  = parameter_value("comparator_delay_s_at_0p35");
    delay[2]  = parameter_value("comparator_delay_s_at_0p6");
    ramp_load = parameter_value("comparator_ramp_load_f");
    comp      = 1'b0;
    load      = $realtobits(0.0);
  end

  function real ramp_at(input real time_s);
    real elapsed;
    elapsed = time_s - ramp_start;
    return ramp_level + ramp_slope * elapsed + 0.5 * ramp_bend * elapsed * elapsed;
  endfunction

  // Time for the present segment to reach the trip level, or a negative number if it never does.
  function real time_to_trip(input real time_s);
    real rise;
    real slope;
    real root;
    rise  = trip_level - ramp_at(time_s);
    slope = ramp_slope + ramp_bend * (time_s - ramp_start);
    root  = slope * slope + 2.0 * ramp_bend * rise;
    if (root < 0.0 || slope + $sqrt(root) <= 0.0)
      return -1.0;
    return 2.0 * rise / (slope + $sqrt(root));
  endfunction

  // CROSSING
  // A comparator that stays tripped needs no look at a rising ramp, which saves unpacking most updates.
  always begin
    real  time_s;
    real  ramp_now;
    logic level_changed;
    time_s        = $realtime * 1e-9;
    level_changed = level !== level_seen;
    if (level_changed) begin
      level_seen = level;
      cell_level = $bitstoreal(level);
      trip_level = cell_level + through_levels(cell_level, offset[0], offset[1], offset[2]);
    end
    if (piece !== piece_seen && (level_changed || !tripped || segment_slope(piece) <= 0.0)) begin
      piece_seen = piece;
      ramp_start = segment_start(piece);
      ramp_level = segment_level(piece);
      ramp_slope = segment_slope(piece);
      ramp_bend  = segment_bend(piece);
    end
    ramp_now = ramp_at(time_s);
    if (tripped ? ramp_now < trip_level - HYSTERESIS : ramp_now >= trip_level)
      tripped = !tripped;

    wait_s = tripped ? -1.0 : time_to_trip(time_s);
    if (wait_s >= 0.0) begin
      fork
        #(wait_s * 1e9) tripped = 1'b1;
        @(level or piece);
      join_any
      disable fork;
    end else
      @(level or piece);
  end

  // OUTPUT AND RAMP LOAD
  // The delay follows the level, so a change is never let out ahead of an earlier one.
  always @(tripped) begin
    load        = $realtobits(tripped ? ramp_load : 0.0);
    output_time = through_levels(cell_level, delay[0], delay[1], delay[2]) * 1e9 + $realtime;
    if (output_time < last_output)
      output_time = last_output;
    last_output = output_time;
    comp <= #(output_time - $realtime) tripped;
  end
endmodule
