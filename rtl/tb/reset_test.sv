// Reset test of the controller: outputs unknown after reset
`timescale 1ns / 10ps

module reset_test;

  localparam real PERIOD = 25.0;

  logic clk = 1'b0;
  logic rst_n, sen, sdi, dh, dl;
  logic sdo, tm_en, tsel1, tsel0, fen, fup, fdn;

  cromdac_controller dut (.*);

  task automatic check(string moment);
    $display("reset check %0s: sdo tm_en tsel1 tsel0 fen fup fdn = %b", moment,
             {sdo, tm_en, tsel1, tsel0, fen, fup, fdn});
  endtask

  task automatic run_clock(int cycles);
    repeat (cycles) begin
      #11.9 clk = 1'b0;
      #13.1 clk = 1'b1;
    end
  endtask

  // Every input but the reset stays unknown until the reset is released, and the tester lines
  // and decisions stay unknown afterwards too, apart from sen.
  initial begin
    {rst_n, sen, sdi, dh, dl} = 'x;
    #5 rst_n = 1'b0;
    #5 check("asserted, no clock");

    #5 clk = 1'b1;
    run_clock(3);
    check("asserted, three clock edges");

    #11.9 clk = 1'b0;
    sen = 1'b0;
    rst_n = 1'b1;
    #13.1 clk = 1'b1;
    run_clock(4);
    #1 check("released, four clock edges");
    $finish;
  end

endmodule
