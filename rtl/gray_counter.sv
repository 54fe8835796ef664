// Eight-bit Gray count that tells every cell register how long the ramp has run.
`timescale 1ns/1ps

module gray_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       enable,
  output logic [7:0] gray,
  output logic       full   // count at 255, holds there
);
  logic [7:0] count;
  logic [7:0] count_next;

  always_comb
    for (int i = 0; i < 8; i++)
      count[i] = ^(gray >> i);

  assign count_next = count + 8'd1;
  assign full       = (gray == 8'b1000_0000);

  // Only the Gray value is stored, so the bus seen by the cell registers comes straight from flip-flops and
  // changes one bit an edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      gray <= '0;
    else if (clear)
      gray <= '0;
    else if (enable && !full)
      gray <= count_next ^ (count_next >> 1);
endmodule
