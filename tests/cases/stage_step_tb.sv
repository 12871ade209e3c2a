// One conversion per line of stage_steps.txt: vin, p2 length (ns) and the input that follows
// 0.1 ns after p1e falls. Prints vin, dh, dl and the residue.
`timescale 1ns / 1ps
module stage_step_tb;
  logic p1 = 1, p1e = 1, p2 = 0;
  real vinp = 0.6, vinn = 0.6, vrefp = 0.85, vrefn = 0.35, vcm = 0.6;
  real voutp, voutn, tp, tn;
  logic dh, dl;
  real vin, length_ns, later;
  integer fd;

  cromdac_stage #(.PARAMS("stage_step.txt")) stage (
      .p1, .p1e, .p2, .vinp, .vinn, .vrefp, .vrefn, .vcm,
      .tm_en(1'b0), .tsel1(1'b0), .tsel0(1'b0), .fen(1'b0), .fup(1'b0), .fdn(1'b0),
      .voutp, .voutn, .dh, .dl, .tp, .tn);

  initial begin
    fd = $fopen("stage_steps.txt", "r");
    if (fd == 0) $fatal(1, "stage_step_tb: cannot open stage_steps.txt");
    while ($fscanf(fd, "%f %f %f\n", vin, length_ns, later) == 3) begin
      vinp = 0.6 + vin / 2;
      vinn = 0.6 - vin / 2;
      p1 = 1; p1e = 1;
      #11.6 p1e = 0;
      #0.1;
      vinp = 0.6 + later / 2;
      vinn = 0.6 - later / 2;
      #0.2 p1 = 0;
      #0.6 p2 = 1;
      #(length_ns) p2 = 0;
      #0.6;
      $display("%.6f %0d %0d %.9f", vin, dh, dl, voutp - voutn);
    end
    $finish;
  end
endmodule
