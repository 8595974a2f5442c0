// One accumulator bit as a behavioural add, for Yosys and ABC to map onto the kit's cells.
module kit_adder (input a, b, ci, output s, co);
  assign {co, s} = a + b + ci;
endmodule
