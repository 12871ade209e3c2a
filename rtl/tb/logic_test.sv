// Self-checking testbench of the controller around the stage model
`timescale 1ns / 1ps

module logic_test;

  localparam real PERIOD = 25.0;
  localparam real VREFP = 0.85;
  localparam real VREFN = 0.35;
  localparam real VCM = 0.6;
  localparam real VREF = VREFP - VREFN;

  // residue error allowed for gain, mismatch, noise and settling of the model
  localparam real RESIDUE_TOLERANCE = 0.01;
  localparam real LEVEL_TOLERANCE = 1e-6;

  localparam real HIGH = 0.3;
  localparam real MIDDLE = 0.0;
  localparam real LOW = -0.3;

  localparam logic [2:0] ADDR_CONFIG = 3'd0;
  localparam logic [2:0] ADDR_CAPTURE = 3'd1;
  localparam logic [2:0] ADDR_DECISIONS_FIRST = 3'd2;
  localparam logic [2:0] ADDR_DECISIONS_LAST = 3'd3;

  // configuration bits
  localparam logic [7:0] TM_EN = 8'h01;
  localparam logic [7:0] TSEL0 = 8'h02;
  localparam logic [7:0] TSEL1 = 8'h04;
  localparam logic [7:0] FEN = 8'h08;
  localparam logic [7:0] FUP = 8'h10;
  localparam logic [7:0] FDN = 8'h20;

  logic p1 = 1'b0, p1e = 1'b0, p2 = 1'b0;
  logic rst_n = 1'b0, sen = 1'b0, sdi = 1'b0;
  logic sdo, dh, dl, tm_en, tsel1, tsel0, fen, fup, fdn;
  real vinp = VCM, vinn = VCM;
  real vrefp = VREFP, vrefn = VREFN, vcm = VCM;
  real voutp, voutn, tp, tn;

  cromdac_controller controller (
      .clk(p1), .rst_n, .sen, .sdi, .sdo, .dh, .dl,
      .tm_en, .tsel1, .tsel0, .fen, .fup, .fdn
  );

  cromdac_stage #(.PARAMS("stage_tt.txt")) stage (.*);

  // phases
  int cycle = 0;

  always begin
    p1 = 1'b1;
    p1e = 1'b1;
    #11.6 p1e = 1'b0;
    #0.3 p1 = 1'b0;
    #0.6 p2 = 1'b1;
    #11.9 p2 = 1'b0;
    #0.6 cycle++;
  end

  // Inputs are set during p2 for the conversion sampled in the next period.
  localparam int CYCLES = 4096;
  real schedule [CYCLES];
  bit scheduled [CYCLES];

  always @(posedge p2)
    if (scheduled[cycle + 1]) begin
      vinp = VCM + schedule[cycle + 1] / 2;
      vinn = VCM - schedule[cycle + 1] / 2;
    end

  // results
  int passed = 0, failed = 0;

  task automatic report(input bit ok, input string name, input string detail);
    if (ok) passed++;
    else failed++;
    $display("check %s %s: %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  function automatic bit near(input real value, input real expected, input real tolerance);
    return value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  // serial port: bits driven on the falling edge, sdo strobed just before the rising edge
  task automatic frame(input bit write, input logic [2:0] address, input logic [7:0] data,
                       output logic [7:0] read);
    logic [11:0] bits;
    bits = {write, address, data};
    for (int k = 0; k < 12; k++) begin
      @(negedge p1);
      sen = 1'b1;
      sdi = bits[11-k];
      #(PERIOD - 11.9 - 0.1);
      if (k >= 4) read[11-k] = sdo;
    end
    @(negedge p1);
    sen = 1'b0;
    sdi = 1'b0;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    frame(1'b1, address, data, ignored);
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    frame(1'b0, address, 8'h00, data);
  endtask

  // One conversion two periods ahead, with tp and tn read after p2 has fallen
  task automatic convert(input real vin, output real pin_p, output real pin_n);
    int target;
    target = cycle + 2;
    schedule[target] = vin;
    scheduled[target] = 1'b1;
    wait (cycle == target);
    #(PERIOD - 0.3);
    pin_p = tp;
    pin_n = tn;
  endtask

  task automatic check_residue(input string name, input real vin, input int code);
    real pin_p, pin_n, residue, expected;
    convert(vin, pin_p, pin_n);
    residue = pin_p - pin_n;
    expected = 2 * vin - code * VREF;
    report(near(residue, expected, RESIDUE_TOLERANCE), $sformatf("%s residue", name),
           $sformatf("vin %.3f V, D %0d: %.4f V, expected %.4f V", vin, code, residue, expected));
    report((residue > 0) == (expected > 0), $sformatf("%s sign", name),
           $sformatf("vin %.3f V, D %0d: %.4f V", vin, code, residue));
  endtask

  task automatic check_levels(input string name, input real want_p, input real want_n);
    real pin_p, pin_n;
    convert(0.1, pin_p, pin_n);
    report(near(pin_p, want_p, LEVEL_TOLERANCE), $sformatf("%s tp", name),
           $sformatf("%.4f V, expected %.4f V", pin_p, want_p));
    report(near(pin_n, want_n, LEVEL_TOLERANCE), $sformatf("%s tn", name),
           $sformatf("%.4f V, expected %.4f V", pin_n, want_n));
  endtask

  // Eight conversions captured from the one that follows the arming frame's last bit. The
  // pattern holds one letter a conversion: H above the upper trip point, M between, L below.
  task automatic check_capture(input string name, input string pattern);
    logic [7:0] status, first, last;
    logic [15:0] captured;
    real inputs [8];
    int edge_taken;
    for (int i = 0; i < 8; i++)
      inputs[i] = pattern[i] == "H" ? HIGH : (pattern[i] == "L" ? LOW : MIDDLE);
    @(posedge p1);
    edge_taken = cycle + 12;
    for (int i = 0; i < 8; i++) begin
      schedule[edge_taken + i] = inputs[i];
      scheduled[edge_taken + i] = 1'b1;
    end
    write_register(ADDR_CAPTURE, 8'h01);

    // The status word is taken five edges after arming, with three conversions still to come.
    read_register(ADDR_CAPTURE, status);
    report(status == 8'h01, $sformatf("%s busy", name), $sformatf("%b, expected busy", status));
    read_register(ADDR_DECISIONS_FIRST, first);
    read_register(ADDR_DECISIONS_LAST, last);
    read_register(ADDR_CAPTURE, status);
    report(status == 8'h02, $sformatf("%s full", name), $sformatf("%b, expected full and idle", status));
    captured = {first, last};
    for (int i = 0; i < 8; i++) begin
      logic [1:0] want, got;
      want = {inputs[i] > 0.125, inputs[i] > -0.125};
      got = captured[15-2*i -: 2];
      report(got == want, $sformatf("%s slot %0d", name, i),
             $sformatf("vin %.3f V: dh dl %b, expected %b", inputs[i], got, want));
    end
  endtask

  task automatic check_config(input logic [7:0] value);
    logic [7:0] read;
    logic [5:0] pins;
    write_register(ADDR_CONFIG, value);
    read_register(ADDR_CONFIG, read);
    report(read == value, "config readback", $sformatf("%h, expected %h", read, value));
    pins = {fdn, fup, fen, tsel1, tsel0, tm_en};
    report(pins == value[5:0], "config pins", $sformatf("%b, expected %b", pins, value[5:0]));
  endtask

  initial begin
    logic [7:0] value;

    // reset
    repeat (3) @(posedge p1);
    @(negedge p1) rst_n = 1'b1;
    repeat (3) @(posedge p1);
    read_register(ADDR_CONFIG, value);
    report(value == 8'h00, "reset config", $sformatf("%h", value));
    read_register(ADDR_CAPTURE, value);
    report(value == 8'h00, "reset capture", $sformatf("%h", value));

    // configuration readback
    check_config(8'h2a);
    check_config(8'h15);
    check_config(8'h3f);

    // test path off
    write_register(ADDR_CONFIG, 8'h00);
    check_levels("test path off", 0.0, 0.0);

    // calibration positions
    write_register(ADDR_CONFIG, TM_EN | TSEL0);
    check_levels("tsel 01", VREFP, VREFN);
    write_register(ADDR_CONFIG, TM_EN | TSEL1);
    check_levels("tsel 10", VCM, VCM);
    write_register(ADDR_CONFIG, TM_EN | TSEL1 | TSEL0);
    check_levels("tsel 11", VREFN, VREFP);

    // forced codes, with inputs where the comparators would choose otherwise
    write_register(ADDR_CONFIG, TM_EN | FEN | FUP);
    check_residue("forced +1", 0.1, 1);
    check_residue("forced +1", 0.2, 1);
    check_residue("forced +1", 0.4, 1);
    write_register(ADDR_CONFIG, TM_EN | FEN | FDN);
    check_residue("forced -1", -0.4, -1);
    check_residue("forced -1", -0.2, -1);
    check_residue("forced -1", -0.1, -1);
    write_register(ADDR_CONFIG, TM_EN | FEN);
    check_residue("forced 0", -0.2, 0);
    check_residue("forced 0", 0.1, 0);
    check_residue("forced 0", 0.2, 0);
    write_register(ADDR_CONFIG, TM_EN | FEN | FUP | FDN);
    check_residue("forced 0 by both", -0.15, 0);
    check_residue("forced 0 by both", 0.05, 0);
    check_residue("forced 0 by both", 0.2, 0);

    // comparator code, with the force lines ignored while fen is low
    write_register(ADDR_CONFIG, TM_EN);
    check_residue("decided", 0.3, 1);
    check_residue("decided", 0.06, 0);
    check_residue("decided", -0.3, -1);
    write_register(ADDR_CONFIG, TM_EN | FUP);
    check_residue("decided, fup set", -0.3, -1);
    write_register(ADDR_CONFIG, TM_EN | FDN);
    check_residue("decided, fdn set", 0.3, 1);

    // decision capture, the second while a code is forced
    write_register(ADDR_CONFIG, 8'h00);
    check_capture("capture A", "HMLLHMMH");
    write_register(ADDR_CONFIG, TM_EN | FEN | FUP);
    check_capture("capture B", "LHMHLLMH");

    $display("checks done: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
