// ----------------------------------------------------------------------------
// flop.v
// Registered XOR that needs a flip-flop
// ----------------------------------------------------------------------------
module mapping_flop (
  input      clock,
  input      a,
  input      b,
  output reg q
);
  always @(posedge clock)
    q <= a ^ b;
endmodule
