// Driver of the channel model: start-up calibration, then one event for each stimulus line.
`timescale 1ns/1ps

module model_tb;
  import analog_model::*;

  localparam real PI                  = 3.14159265358979;
  localparam real TRIGGER_PHASE       = 1.0;        // ns after a rising clock edge
  localparam real CALIBRATION_TIMEOUT = 200000.0;
  localparam real EVENT_TIMEOUT       = 5000.0;

  logic         rst_n = 1'b0;
  logic         trigger = 1'b0;
  logic [319:0] vin;
  logic [11:0]  span;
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

  // READOUT
  int readout [16];
  int received = 0;

  always @(negedge clk)
    if (valid === 1'b1) begin
      readout[cell_index] = code;
      received++;
    end

  // STIMULUS
  real period;
  real first_tap;
  real tap_step;
  real values [16];   // of the present stimulus line
  bit  sine_ends;      // the sine line gives the time after TRIGGER at which VIN steps to a level

  // One event: the input settles for five clock cycles, TRIGGER rises TRIGGER_PHASE after a clock edge, and the
  // 16 codes are read out.
  task automatic convert(input string kind);
    real deadline;
    real trigger_ns;

    if (kind != "sine")
      vin = pin(values[0]);
    deadline = $realtime + EVENT_TIMEOUT;
    while (model.arm !== 1'b1 && $realtime < deadline)
      @(negedge clk);
    if (model.arm !== 1'b1)
      $fatal(1, "model_tb: the channel was not armed within %0.0f ns", EVENT_TIMEOUT);

    @(posedge clk);
    trigger_ns = $realtime + 5.0 * period + TRIGGER_PHASE;
    if (kind == "sine")
      vin = pin(values[2], 0.0, values[1], values[0],
                values[3] + 2.0 * PI * values[0] * ($realtime - trigger_ns) * 1e-9);
    received = 0;

    fork
      begin
        #(trigger_ns - $realtime) trigger = 1'b1;
        #(3.0) trigger = 1'b0;
      end
      // The input steps to each cell's level halfway between its sampling instant and the previous one.
      if (kind == "levels")
        for (int k = 1; k < 16; k++) begin
          #(trigger_ns + first_tap + (k - 0.5) * tap_step - $realtime);
          vin = pin(values[k]);
        end
      if (kind == "sine" && sine_ends) begin
        #(trigger_ns + values[4] * 1e9 - $realtime);
        vin = pin(values[5]);
      end
    join

    deadline = $realtime + EVENT_TIMEOUT;
    while (received < 16 && $realtime < deadline)
      @(negedge clk);
    if (received != 16)
      $fatal(1, "model_tb: %0d codes read out for a %s event", received, kind);
  endtask

  // RUN
  initial begin
    string parameters;
    string stimulus_path;
    string codes_path;
    string line;
    string kind;
    string extra;
    int    stimulus;
    int    codes;
    int    span_value;
    int    event_trim_offset;
    int    number;
    int    events;
    int    fields;

    span_value        = 2997;
    event_trim_offset = 0;
    number     = 0;
    events     = 0;
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "model_tb: no +parameters=PATH given");
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "model_tb: no +stimulus=PATH given");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_tb: no +codes=PATH given");
    void'($value$plusargs("trim_offset=%d", event_trim_offset));
    void'($value$plusargs("span=%d", span_value));
    if (span_value < 0 || span_value > 4095)
      $fatal(1, "model_tb: span %0d is outside 0 to 4095", span_value);
    span      = 12'(span_value);
    period    = parameter_value("clock_period_s") * 1e9;
    first_tap = parameter_value("first_tap_delay_s") * 1e9;
    tap_step  = parameter_value("tap_step_s") * 1e9;
    vin       = pin(0.0);

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "model_tb: cannot open %s", stimulus_path);
    codes = $fopen(codes_path, "w");
    if (codes == 0)
      $fatal(1, "model_tb: cannot write %s", codes_path);

    // START-UP CALIBRATION
    repeat (8) @(negedge clk);
    rst_n = 1'b1;
    begin
      real deadline;
      deadline = $realtime + CALIBRATION_TIMEOUT;
      while (cal_done !== 1'b1 && cal_fail !== 1'b1 && $realtime < deadline)
        @(negedge clk);
    end
    $fdisplay(codes, "trim %0d", trim);
    $fdisplay(codes, "cal_done %0d", cal_done === 1'b1);
    $fdisplay(codes, "cal_fail %0d", cal_fail === 1'b1);
    $fflush(codes);
    if (cal_done !== 1'b1)
      $fatal(1, "model_tb: calibration ended without CAL_DONE (trim %0d, cal_fail %b)", trim, cal_fail);

    // EVENTS
    // The trim is set off only once calibrated, because the search would take any offset out.
    trim_offset = event_trim_offset;
    while (!$feof(stimulus)) begin
      line = "";
      if ($fgets(line, stimulus) == 0)
        break;
      number++;
      line = analog_model::without_comment(line);
      kind = "";
      if ($sscanf(line, "%s", kind) != 1)
        continue;
      extra = "";
      if (kind == "dc")
        fields = $sscanf(line, "%s %f %s", kind, values[0], extra);
      else if (kind == "sine")
        fields = $sscanf(line, "%s %f %f %f %f %f %f %s", kind, values[0], values[1], values[2], values[3],
                         values[4], values[5], extra);
      else if (kind == "levels")
        fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %s", kind, values[0],
                         values[1], values[2], values[3], values[4], values[5], values[6], values[7], values[8],
                         values[9], values[10], values[11], values[12], values[13], values[14], values[15], extra);
      else
        $fatal(1, "model_tb: %s line %0d: unknown stimulus %s", stimulus_path, number, kind);
      sine_ends = kind == "sine" && fields == 7;
      if (!(fields == (kind == "dc" ? 2 : kind == "sine" ? 5 : 17) || sine_ends))
        $fatal(1, "model_tb: %s line %0d: wrong number of values for %s", stimulus_path, number, kind);
      if (sine_ends && !(values[4] > 0.0))
        $fatal(1, "model_tb: %s line %0d: the sine must end after TRIGGER", stimulus_path, number);

      convert(kind);
      for (int k = 0; k < 16; k++)
        $fwrite(codes, "%0d%s", readout[k], k == 15 ? "\n" : " ");
      events++;
    end
    $fclose(codes);
    $display("model_tb: trim %0d, %0d events converted", trim, events);
    $finish;
  end
endmodule
