// Channel logic top, with one input vector and one output vector for co-simulation.
`timescale 1ns/1ps

module channel_logic (
  input  logic [27:0] in_bits,
  output logic [24:0] out_bits
);
  logic         clk;
  logic         rst_n;
  logic         stopped;
  logic         line_ready;
  logic [15:0]  comp;
  logic [7:0]   target;
  logic [1:0]   reset_chain;
  logic         reset_n;
  logic [7:0]   gray;
  logic         count_full;
  logic [127:0] codes;
  logic [15:0]  synced;
  logic [15:0]  prefired;
  logic         arm;
  logic         hold;
  logic         cal;
  logic         ramp_low;
  logic         ramp_ref;
  logic         preset;
  logic         count_enable;
  logic         start;
  logic         finish;
  logic         search_restart;
  logic         search_enable;
  logic         search_clk;
  logic         readout_enable;
  logic         readout_clk;
  logic         sync_enable;
  logic         sync_clk;
  logic         sample_valid;
  logic [7:0]   sample_code;
  logic         measured;
  logic [7:0]   code;
  logic [3:0]   cell_index;
  logic         valid;
  logic [4:0]   trim;
  logic         search_busy;
  logic         search_more;
  logic         cal_done;
  logic         cal_fail;

  // INPUT MAP
  assign clk        = in_bits[0];
  assign rst_n      = in_bits[1];
  assign stopped    = in_bits[2];
  assign line_ready = in_bits[3];
  assign comp       = in_bits[19:4];
  assign target     = in_bits[27:20];

  // RESET SYNCHRONISER
  // Asserted at once, released on the second clock edge after RST_N rises.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_chain <= '0;
    else
      reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  // COUNTER
  gray_counter counter (
    .clk    (clk),
    .rst_n  (reset_n),
    .clear  (preset),
    .enable (count_enable),
    .gray   (gray),
    .full   (count_full)
  );

  // CELL REGISTERS
  for (genvar k = 0; k < 16; k++) begin : cells
    capture register (
      .clk      (sync_clk),
      .rst_n    (reset_n),
      .comp     (comp[k]),
      .preset   (preset),
      .gray     (gray),
      .start    (start),
      .finish   (finish),
      .code     (codes[8*k +: 8]),
      .synced   (synced[k]),
      .prefired (prefired[k])
    );
  end

  // CLOCK GATES
  // The search and the readout registers are idle through every conversion, so their clocks stop there. The
  // comparator synchronisers run only around the conversions.
  clock_gate sync_gate (
    .clk    (clk),
    .enable (sync_enable),
    .gated  (sync_clk)
  );

  clock_gate search_gate (
    .clk    (clk),
    .enable (search_enable),
    .gated  (search_clk)
  );

  clock_gate readout_gate (
    .clk    (clk),
    .enable (readout_enable),
    .gated  (readout_clk)
  );

  // SEQUENCE
  sequencer control (
    .clk            (clk),
    .readout_clk    (readout_clk),
    .rst_n          (reset_n),
    .stopped        (stopped),
    .line_ready     (line_ready),
    .all_fired      (&synced),
    .count_full     (count_full),
    .codes          (codes),
    .prefired       (prefired),
    .search_busy    (search_busy),
    .search_more    (search_more),
    .calibrated     (cal_done),
    .arm            (arm),
    .hold           (hold),
    .cal            (cal),
    .ramp_low       (ramp_low),
    .ramp_ref       (ramp_ref),
    .preset         (preset),
    .count_enable   (count_enable),
    .start          (start),
    .finish         (finish),
    .search_restart (search_restart),
    .search_enable  (search_enable),
    .readout_enable (readout_enable),
    .sync_enable    (sync_enable),
    .sample_valid   (sample_valid),
    .sample_code    (sample_code),
    .measured       (measured),
    .code           (code),
    .cell_index     (cell_index),
    .valid          (valid)
  );

  // TRIM SEARCH
  trim_search search (
    .clk          (search_clk),
    .rst_n        (reset_n),
    .target       (target),
    .restart      (search_restart),
    .sample_valid (sample_valid),
    .sample_code  (sample_code),
    .measured     (measured),
    .trim         (trim),
    .busy         (search_busy),
    .more         (search_more),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail)
  );

  // OUTPUT MAP
  assign out_bits = {cal_fail, cal_done, valid, cell_index, code, trim, ramp_ref, ramp_low, cal, hold, arm};
endmodule

// Clock gate: the kit's integrated cell in synthesis, a latch and a gate in simulation.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate_cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated)
  );
`else
  logic enable_latch;

  always_latch
    if (!clk)
      enable_latch = enable;

  assign gated = clk & enable_latch;
`endif
endmodule
