// Channel logic top: sequencer, counter, cell registers, trim search and readout.
`timescale 1ns/1ps

module channel_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        stopped,      // armed latch
  input  logic        line_ready,   // last tap
  input  logic [15:0] comp,
  input  logic [11:0] span,
  output logic        arm,
  output logic        hold,
  output logic        cal,
  output logic        ramp_low,
  output logic        ramp_ref,
  output logic        ref_on,
  output logic        ref_low,
  output logic [4:0]  trim,
  output logic [7:0]  code,
  output logic [3:0]  cell_index,   // "cell" is a reserved word
  output logic        valid,
  output logic        cal_done,
  output logic        cal_fail
);
  logic [1:0]   reset_chain;
  logic         reset_n;
  logic [7:0]   gray;
  logic         count_full;
  logic [127:0] codes;
  logic [15:0]  synced;
  logic [15:0]  prefired;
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
  logic         search_busy;
  logic         search_more;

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
      .counting (count_enable),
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
    .ref_on         (ref_on),
    .ref_low        (ref_low),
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
  // The bus is switched at each finish, so during the readout it already holds the next level and the
  // conversion being read is of VCAL/4 when ref_low is low.
  trim_search search (
    .clk          (search_clk),
    .rst_n        (reset_n),
    .span         (span),
    .restart      (search_restart),
    .quarter      (!ref_low),
    .sample_valid (sample_valid),
    .sample_code  (sample_code),
    .measured     (measured),
    .trim         (trim),
    .busy         (search_busy),
    .more         (search_more),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail)
  );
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
