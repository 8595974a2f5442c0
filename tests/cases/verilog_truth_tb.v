// Exhaustive truth tables of XOR2_X1 and FA_X1 and one timed edge through XOR2_X1.
`timescale 1ns/1ps
module truth_tb;
  reg a, b, ci;
  wire y, s, co;
  integer vector;
  realtime start;

  XOR2_X1 xor2 (.A(a), .B(b), .Y(y));
  FA_X1 fa (.A(a), .B(b), .CI(ci), .S(s), .CO(co));

  initial begin
    for (vector = 0; vector < 8; vector = vector + 1) begin
      {a, b, ci} = vector;
      #5;
      $display("vector %b%b%b %b %b %b", a, b, ci, y, s, co);
    end

    // Timed A to Y rise with B low
    {a, b} = 2'b00;
    #5;
    start = $realtime;
    a = 1'b1;
    @(posedge y) $display("rise %0.3f", $realtime - start);
    #5;
    $finish;
  end
endmodule
