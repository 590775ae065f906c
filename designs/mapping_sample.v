// ----------------------------------------------------------------------------
// mapping_sample.v
// Four-bit adder and equality compare for the mapping check
// ----------------------------------------------------------------------------
// Combinational only, with no constant output, so that it maps onto an inverter and a two-input NAND alone:
// the sample libraries hold no tie cell and no flip-flop.
module mapping_sample (
  input  [3:0] a,
  input  [3:0] b,
  input        carry_in,
  output [3:0] sum,
  output       carry_out,
  output       equal
);
  assign {carry_out, sum} = a + b + carry_in;
  assign equal = a == b;
endmodule
