// One FA_X1 between ports, timed the same way as the kit's mapped adder.
module fa_x1_adder (input a, b, ci, output s, co);
  FA_X1 u_adder (.A(a), .B(b), .CI(ci), .S(s), .CO(co));
endmodule
