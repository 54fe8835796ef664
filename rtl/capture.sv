// One cell's code register, clocked by the rising edge of the cell's own comparator.
`timescale 1ns/1ps

module capture (
  input  logic       clk,       // gated, runs around conversions only
  input  logic       rst_n,
  input  logic       comp,
  input  logic       preset,    // ramp in reset, readout done
  input  logic       counting,  // from start to finish
  input  logic [7:0] gray,
  input  logic       start,     // counting starts at this edge
  input  logic       finish,    // conversion ends at this edge
  output logic [7:0] code,      // Gray
  output logic       synced,
  output logic       prefired
);
  logic fired;
  logic meta;

  // CODE REGISTER
  // Loading stops at the finish, because through the readout the ramp resets and, in calibration, the cell
  // moves to the next bus level, so the comparator may rise again while its code is still to be read.
  always_ff @(posedge comp or posedge preset)
    if (preset) begin
      code  <= 8'b1000_0000;
      fired <= 1'b0;
    end else if (counting && !fired) begin
      code  <= gray;
      fired <= 1'b1;
    end

  // COMPARATOR SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta   <= 1'b0;
      synced <= 1'b0;
    end else begin
      meta   <= comp;
      synced <= meta;
    end

  // PRE-FIRED FLAG
  // A comparator that is already high at release gives no edge, so the cell is read as 0. The check is
  // repeated at the end of the conversion for a comparator that rose during the last cycles of the reset,
  // too late for the synchroniser but while the preset still blocked its edge; fired is stable by then
  // whenever synced is high.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      prefired <= 1'b0;
    else if (start)
      prefired <= synced;
    else if (finish)
      prefired <= prefired | (synced & ~fired);
endmodule
