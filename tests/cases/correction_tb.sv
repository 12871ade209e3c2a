// Prints the corrected code for each line of correction_codes.txt: d1 .. d6 and the flash code
module correction_tb;
  logic signed [1:0] d [1:6];
  logic [1:0] flash;
  logic [7:0] code;
  integer fd, values [0:6];

  cromdac_correction adder (.d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]), .d6(d[6]), .flash, .code);

  initial begin
    fd = $fopen("correction_codes.txt", "r");
    while ($fscanf(fd, "%d %d %d %d %d %d %d\n", values[0], values[1], values[2], values[3],
                   values[4], values[5], values[6]) == 7) begin
      for (int k = 1; k <= 6; k++) d[k] = values[k - 1];
      flash = values[6];
      #1 $display("code %0d", code);
    end
    $finish;
  end
endmodule
