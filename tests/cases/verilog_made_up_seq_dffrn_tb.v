// Self-checking testbench of DFFRN_X1: Q takes D on a rising CLK edge and RN low clears it at once.
`timescale 1ns/1ps
module dffrn_tb;
  reg d, clk, rn;
  wire q;
  `include "verilog_made_up_seq_checks.vh"

  DFFRN_X1 flop (.D(d), .CLK(clk), .RN(rn), .Q(q));

  initial begin
    checks = 0;
    errors = 0;
    {d, clk, rn} = 3'b000;
    #5 expect_q(1'b0, "RN low from the start");
    rn = 1'b1;
    #5 d = 1'b1;
    #5 expect_q(1'b0, "D high before the first edge");

    // Q follows D one rising edge late
    clk = 1'b1;
    edge_time = $realtime;
    #2 expect_q(1'b1, "first edge after D rose");
    $display("clock_to_q_rise %0.3f", changed - edge_time);
    #3 clk = 1'b0;
    d = 1'b0;
    #5 expect_q(1'b1, "D low with CLK low");
    clk = 1'b1;
    edge_time = $realtime;
    #2 expect_q(1'b0, "first edge after D fell");
    $display("clock_to_q_fall %0.3f", changed - edge_time);
    #3 clk = 1'b0;
    d = 1'b1;
    #5 clk = 1'b1;
    #2 expect_q(1'b1, "D high again");

    // RN low with CLK high
    rn = 1'b0;
    edge_time = $realtime;
    #1 expect_q(1'b0, "RN low with CLK high");
    $display("clear_to_q %0.3f", changed - edge_time);
    #2 clk = 1'b0;
    #5 clk = 1'b1;
    #2 expect_q(1'b0, "edge with RN low and D high");
    #3 clk = 1'b0;
    rn = 1'b1;
    #5 clk = 1'b1;
    #2 expect_q(1'b1, "first edge after RN rose");

    // RN low with CLK low
    #3 clk = 1'b0;
    #2 rn = 1'b0;
    #1 expect_q(1'b0, "RN low with CLK low");
    #4 $display("checks %0d errors %0d", checks, errors);
    $finish;
  end
endmodule
