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
  logic       odd;          // count parity, the binary count's lowest bit
  logic [7:0] lowest_one;
  logic [7:0] flip;

  // NEXT GRAY STEP
  // An even count flips bit 0 and an odd one flips the bit above the lowest one, so the step needs no binary
  // count and no adder.
  always_comb begin
    lowest_one = '0;
    for (int i = 0; i < 8; i++)
      lowest_one[i] = gray[i] && ((gray & ((8'd1 << i) - 8'd1)) == 8'd0);
  end

  assign flip = odd ? {lowest_one[6:0], 1'b0} : 8'd1;

  // Only the Gray value and its parity are stored, so the bus seen by the cell registers comes straight from
  // flip-flops and changes one bit an edge. Full is stored too, one step ahead, off the Gray value of 254.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray <= '0;
      odd  <= 1'b0;
      full <= 1'b0;
    end else if (clear) begin
      gray <= '0;
      odd  <= 1'b0;
      full <= 1'b0;
    end else if (enable && !full) begin
      gray <= gray ^ flip;
      odd  <= !odd;
      full <= gray == 8'b1000_0001;
    end
endmodule
