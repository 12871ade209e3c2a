// Ideal stage: huge gain, fast loop, no mismatch or noise; prints vin, code and residue
`timescale 1ns / 1ps
module stage_ideal_tb;
  logic p1 = 1, p1e = 1, p2 = 0;
  real vinp = 0.6, vinn = 0.6, vrefp = 0.85, vrefn = 0.35, vcm = 0.6;
  real voutp, voutn, tp, tn;
  logic dh, dl;
  real inputs [0:6] = '{0.5, -0.5, 0.3, -0.3, 0.1, -0.1, 0.0};

  cromdac_stage #(.PARAMS("stage_ideal.txt")) stage (
      .p1, .p1e, .p2, .vinp, .vinn, .vrefp, .vrefn, .vcm,
      .tm_en(1'b0), .tsel1(1'b0), .tsel0(1'b0), .fen(1'b0), .fup(1'b0), .fdn(1'b0),
      .voutp, .voutn, .dh, .dl, .tp, .tn);

  initial begin
    foreach (inputs[k]) begin
      vinp = 0.6 + inputs[k] / 2;
      vinn = 0.6 - inputs[k] / 2;
      p1 = 1; p1e = 1;
      #11.6 p1e = 0;
      #0.3 p1 = 0;
      #0.6 p2 = 1;
      #11.9 p2 = 0;
      #0.6;
      $display("%.6f %0d %0d %.9f", inputs[k], dh, dl, voutp - voutn);
    end
    $finish;
  end
endmodule
