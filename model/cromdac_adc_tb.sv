// Modelled converter: six stages in alternating phases, a 2-bit flash on the last residue and
// the correction adder, at 40 MS/s. Reads one differential input a line from adc_input.txt and
// writes each sample's code to adc_codes.txt once the pipeline has delivered it.
`timescale 1ns / 1ps
module cromdac_adc_tb;
  localparam real PERIOD = 25.0;
  localparam real SAMPLE_AT = 11.5;   // ns into p2 at which a stage's residue is taken

  logic phase1 = 1, phase1e = 1, phase2 = 0, phase2e = 0;
  real vinp = 0.6, vinn = 0.6;
  real vrefp = 0.85, vrefn = 0.35, vcm = 0.6;
  real out1p, out1n, out2p, out2n, out3p, out3n, out4p, out4n, out5p, out5n, out6p, out6n;
  real unused_p [1:6], unused_n [1:6];
  logic dh [1:6], dl [1:6];

  `define STAGE(K, FILE, P1, P1E, P2, INP, INN, OUTP, OUTN) \
    cromdac_stage #(.PARAMS(FILE), .SEED(K), .STEP_NS(SAMPLE_AT)) stage``K ( \
        .p1(P1), .p1e(P1E), .p2(P2), .vinp(INP), .vinn(INN), .vrefp, .vrefn, .vcm, \
        .tm_en(1'b0), .tsel1(1'b0), .tsel0(1'b0), .fen(1'b0), .fup(1'b0), .fdn(1'b0), \
        .voutp(OUTP), .voutn(OUTN), .dh(dh[K]), .dl(dl[K]), .tp(unused_p[K]), .tn(unused_n[K]));

  `STAGE(1, "stage1.txt", phase1, phase1e, phase2, vinp, vinn, out1p, out1n)
  `STAGE(2, "later.txt", phase2, phase2e, phase1, out1p, out1n, out2p, out2n)
  `STAGE(3, "later.txt", phase1, phase1e, phase2, out2p, out2n, out3p, out3n)
  `STAGE(4, "later.txt", phase2, phase2e, phase1, out3p, out3n, out4p, out4n)
  `STAGE(5, "later.txt", phase1, phase1e, phase2, out4p, out4n, out5p, out5n)
  `STAGE(6, "later.txt", phase2, phase2e, phase1, out5p, out5n, out6p, out6n)

  // Codes of one sample, aligned as they arrive: when phase1e falls in cycle m, stage k's
  // register holds its decisions on the samples before, and the adder takes sample m - 3.
  logic signed [1:0] d1 [0:3], d2 [0:3], d3 [0:3], d4 [0:3], d5 [0:3], d6 [0:3];
  logic [1:0] flash;
  logic [7:0] code;

  cromdac_correction adder (.d1(d1[3]), .d2(d2[2]), .d3(d3[2]), .d4(d4[1]), .d5(d5[1]), .d6(d6[0]),
                            .flash, .code);

  function automatic logic signed [1:0] decision(input logic high, input logic low);
    return high ? 2'sd1 : (!low ? -2'sd1 : 2'sd0);
  endfunction

  // The flash takes the last residue when stage 6's p2 would end, with thresholds at 0 and
  // half the reference either side.
  function automatic logic [1:0] flash_code(input real residue, input real reference);
    if (residue > reference / 2) return 2'd3;
    if (residue > 0.0) return 2'd2;
    if (residue > -reference / 2) return 2'd1;
    return 2'd0;
  endfunction

  integer input_file, output_file, sample, count;
  real next_input;

  always @(negedge phase1e) begin
    #0.01;
    for (int k = 3; k > 0; k--) begin
      d1[k] = d1[k - 1];
      d3[k] = d3[k - 1];
      d5[k] = d5[k - 1];
    end
    d1[0] = decision(dh[1], dl[1]);
    d3[0] = decision(dh[3], dl[3]);
    d5[0] = decision(dh[5], dl[5]);
    flash = flash_code(out6p - out6n, vrefp - vrefn);
    #0.01;
    if (sample >= 3 && sample - 3 < count) $fdisplay(output_file, "%0d %0d", sample - 3, code);
  end

  always @(negedge phase2e) begin
    #0.01;
    for (int k = 3; k > 0; k--) begin
      d2[k] = d2[k - 1];
      d4[k] = d4[k - 1];
      d6[k] = d6[k - 1];
    end
    d2[0] = decision(dh[2], dl[2]);
    d4[0] = decision(dh[4], dl[4]);
    d6[0] = decision(dh[6], dl[6]);
  end

  initial begin
    input_file = $fopen("adc_input.txt", "r");
    output_file = $fopen("adc_codes.txt", "w");
    if (input_file == 0 || output_file == 0) $fatal(1, "cromdac_adc_tb: cannot open adc_input.txt or adc_codes.txt");
    sample = 0;
    count = 0;
    forever begin
      if ($fscanf(input_file, "%f\n", next_input) == 1) begin
        vinp = vcm + next_input / 2;
        vinn = vcm - next_input / 2;
        count++;
      end else if (sample > count + 4) begin
        $fclose(output_file);
        $finish;
      end
      phase1 = 1;
      phase1e = 1;
      #11.55 phase1e = 0;
      #0.3 phase1 = 0;
      #0.6 phase2 = 1;
      phase2e = 1;
      #(SAMPLE_AT + 0.05) phase2e = 0;
      #0.3 phase2 = 0;
      #(PERIOD - 11.55 - 0.3 - 0.6 - SAMPLE_AT - 0.05 - 0.3);
      sample++;
    end
  end
endmodule
