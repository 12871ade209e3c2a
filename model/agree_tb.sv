// Model side of the agree bench: the settle sequence, each p2 started from the state that the
// transistor run had there, with the residue on the next stage's capacitors printed when p2e falls.
`timescale 1ns / 1ps
module agree_tb;
  logic p1 = 1, p1e = 1, p2 = 0;
  real vinp = 0.6, vinn = 0.6, vrefp = 0.85, vrefn = 0.35, vcm = 0.6;
  real voutp, voutn, tp, tn;
  logic dh, dl;

  string params_file, schedule_file, wave_file;
  integer schedule, wave, cycle;
  real next_vinp, next_vinn, next_vrefp, next_vrefn, stretch, out_start, copy_start, start_ns;

  cromdac_stage #(.PARAMS("stage.txt"), .STEP_NS(0.1)) stage (
      .p1, .p1e, .p2, .vinp, .vinn, .vrefp, .vrefn, .vcm,
      .tm_en(1'b0), .tsel1(1'b0), .tsel0(1'b0), .fen(1'b0), .fup(1'b0), .fdn(1'b0),
      .voutp, .voutn, .dh, .dl, .tp, .tn);

  // waveform of the residue through every p2
  always @(voutp) if (p2 && wave != 0)
    $fdisplay(wave, "%0d,%.4f,%.9f,%.9f", cycle, $realtime - start_ns, stage.ota_out, voutp - voutn);

  initial begin
    schedule = $fopen("agree_schedule.txt", "r");
    wave = $fopen("agree_model_wave.csv", "w");
    if (schedule == 0 || wave == 0) $fatal(1, "agree_tb: cannot open the schedule or the wave file");
    $fdisplay(wave, "cycle,time_ns,ota_v,copy_v");
    cycle = 0;
    while ($fscanf(schedule, "%f %f %f %f %f %f %f\n", next_vinp, next_vinn, next_vrefp, next_vrefn,
                   stretch, out_start, copy_start) == 7) begin
      vinp = next_vinp;
      vinn = next_vinn;
      vrefp = next_vrefp;
      vrefn = next_vrefn;
      p1 = 1;
      p1e = 1;
      #11.55 p1e = 0;
      #0.3 p1 = 0;
      #0.6;
      stage.ota_out = out_start;
      stage.copy_held = copy_start;
      start_ns = $realtime;
      p2 = 1;
      #(stretch * 11.6 - 0.1 + 0.01);
      $display("residue %0d %.9f %0d %0d", cycle, voutp - voutn, dh, dl);
      #(stretch * 0.3 - 0.01 + 0.05) p2 = 0;
      #0.55;
      cycle++;
    end
    $fclose(wave);
    $finish;
  end
endmodule
