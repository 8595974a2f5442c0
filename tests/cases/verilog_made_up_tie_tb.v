// TIEHILO's outputs from the start and after a while.
`timescale 1ns/1ps
module tie_tb;
  wire hi, lo;

  TIEHILO tie (.HI(hi), .LO(lo));

  initial begin
    #0.001 $display("outputs %b %b", hi, lo);
    #100 $display("outputs %b %b", hi, lo);
    $finish;
  end
endmodule
