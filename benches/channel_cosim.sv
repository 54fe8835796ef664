// Channel logic with one input and one output vector, for d_cosim.
`timescale 1ns/1ps

module channel_cosim (
  input  logic [31:0] in_bits,
  output logic [26:0] out_bits
);
  channel_logic logic_top (
    .clk        (in_bits[0]),
    .rst_n      (in_bits[1]),
    .stopped    (in_bits[2]),
    .line_ready (in_bits[3]),
    .comp       (in_bits[19:4]),
    .span       (in_bits[31:20]),
    .arm        (out_bits[0]),
    .hold       (out_bits[1]),
    .cal        (out_bits[2]),
    .ramp_low   (out_bits[3]),
    .ramp_ref   (out_bits[4]),
    .trim       (out_bits[9:5]),
    .code       (out_bits[17:10]),
    .cell_index (out_bits[21:18]),
    .valid      (out_bits[22]),
    .cal_done   (out_bits[23]),
    .cal_fail   (out_bits[24]),
    .ref_on     (out_bits[25]),
    .ref_low    (out_bits[26])
  );
endmodule
