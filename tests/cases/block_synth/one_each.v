// one instance of each cell that synthesis must produce
module dds_front (clk, rst_n, a, b, y);
  input clk;
  input rst_n;
  input a;
  input b;
  output y;
  wire zero;
  wire one;
  wire sum;
  wire carry;
  wire parity;
  wire chosen;

  TIEHILO tie (.HI(one), .LO(zero));
  FA_X1 adder (.A(a), .B(b), .CI(zero), .S(sum), .CO(carry));
  XOR2_X1 xor_gate (.A(sum), .B(carry), .Y(parity));
  MUX2_X1 mux (.A0(parity), .A1(one), .S(a), .Y(chosen));
  DFFRN_X1 flop (.D(chosen), .CLK(clk), .RN(rst_n), .Q(y));
endmodule
