// Self-checking testbench of SYNC2RN_X1: Q shows D after the second rising CLK edge and RN low clears both stages at once.
`timescale 1ns/1ps
module sync2rn_tb;
  reg d, clk, rn;
  wire q;
  `include "verilog_made_up_seq_checks.vh"

  SYNC2RN_X1 synchroniser (.D(d), .CLK(clk), .RN(rn), .Q(q));

  initial begin
    checks = 0;
    errors = 0;
    {d, clk, rn} = 3'b000;
    #5 expect_q(1'b0, "RN low from the start");
    rn = 1'b1;
    #5 d = 1'b1;

    // D rises
    #5 clk = 1'b1;
    #2 expect_q(1'b0, "first edge after D rose");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    edge_time = $realtime;
    #2 expect_q(1'b1, "second edge after D rose");
    $display("clock_to_q_rise %0.3f", changed - edge_time);

    // D falls
    #3 clk = 1'b0;
    d = 1'b0;
    #5 clk = 1'b1;
    #2 expect_q(1'b1, "first edge after D fell");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    edge_time = $realtime;
    #2 expect_q(1'b0, "second edge after D fell");
    $display("clock_to_q_fall %0.3f", changed - edge_time);

    // D high for one cycle
    #3 clk = 1'b0;
    d = 1'b1;
    #5 clk = 1'b1;
    #2 expect_q(1'b0, "first edge of a one-cycle pulse");
    #1 d = 1'b0;
    #2 clk = 1'b0;
    #5 clk = 1'b1;
    #2 expect_q(1'b1, "second edge of a one-cycle pulse");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    #2 expect_q(1'b0, "third edge of a one-cycle pulse");

    // RN low with CLK high clears both stages
    #3 clk = 1'b0;
    d = 1'b1;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
    #5 clk = 1'b1;
    #2 expect_q(1'b1, "D high again");
    rn = 1'b0;
    edge_time = $realtime;
    #1 expect_q(1'b0, "RN low with CLK high");
    $display("clear_to_q %0.3f", changed - edge_time);
    #2 clk = 1'b0;
    #2 rn = 1'b1;
    #3 clk = 1'b1;
    #2 expect_q(1'b0, "first edge after RN rose");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    #2 expect_q(1'b1, "second edge after RN rose");

    // RN low with CLK low
    #3 clk = 1'b0;
    #2 rn = 1'b0;
    #1 expect_q(1'b0, "RN low with CLK low");
    #4 $display("checks %0d errors %0d", checks, errors);
    $finish;
  end
endmodule
