// Overlapping-bit correction of six 1.5-bit stages and a 2-bit flash: each stage's code
// (-1, 0, +1) is weighted by its position and the flash code (0 to 3) fills the last bits.
module cromdac_correction (
    input  logic signed [1:0] d1, d2, d3, d4, d5, d6,
    input  logic [1:0] flash,
    output logic [7:0] code
);
  logic signed [9:0] sum;

  always_comb begin
    sum = 10'sd126 + 64 * d1 + 32 * d2 + 16 * d3 + 8 * d4 + 4 * d5 + 2 * d6 + $signed({8'd0, flash});
    if (sum < 0) code = 8'd0;
    else if (sum > 255) code = 8'd255;
    else code = 8'(sum);
  end
endmodule
