// Self-checking testbench of RSTSYNC_X1: Q rises on the second rising CLK edge after RN rises and falls at once with RN.
`timescale 1ns/1ps
module rstsync_tb;
  reg clk, rn;
  wire q;
  `include "verilog_made_up_seq_checks.vh"

  RSTSYNC_X1 synchroniser (.CLK(clk), .RN(rn), .Q(q));

  initial begin
    checks = 0;
    errors = 0;
    {clk, rn} = 2'b00;
    #5 expect_q(1'b0, "RN low from the start");
    clk = 1'b1;
    #2 expect_q(1'b0, "edge with RN low");
    #3 clk = 1'b0;

    // RN rises with CLK low
    #2 rn = 1'b1;
    #3 clk = 1'b1;
    #2 expect_q(1'b0, "first edge after RN rose");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    edge_time = $realtime;
    #2 expect_q(1'b1, "second edge after RN rose");
    $display("clock_to_q_rise %0.3f", changed - edge_time);
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    #2 expect_q(1'b1, "third edge after RN rose");

    // RN low with CLK high
    rn = 1'b0;
    edge_time = $realtime;
    #1 expect_q(1'b0, "RN low with CLK high");
    $display("clear_to_q %0.3f", changed - edge_time);
    #2 clk = 1'b0;
    #2 rn = 1'b1;
    #3 clk = 1'b1;
    #2 expect_q(1'b0, "first edge after RN rose again");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    #2 expect_q(1'b1, "second edge after RN rose again");

    // RN low with CLK low
    #3 clk = 1'b0;
    #2 rn = 1'b0;
    #1 expect_q(1'b0, "RN low with CLK low");
    #4 $display("checks %0d errors %0d", checks, errors);
    $finish;
  end
endmodule
