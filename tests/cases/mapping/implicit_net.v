// ----------------------------------------------------------------------------
// implicit_net.v
// NAND through a net that is never declared
// ----------------------------------------------------------------------------
// Yosys reads it, maps it and prints one line for the implicitly declared net inner.
module mapping_implicit (
  input  a,
  input  b,
  output y
);
  assign inner = a & b;
  assign y = ~inner;
endmodule
