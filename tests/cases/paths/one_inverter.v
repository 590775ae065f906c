// ----------------------------------------------------------------------------
// one_inverter.v
// One-stage inverter path for the paths check tests
// ----------------------------------------------------------------------------
module one_inverter (in, out);
  input in;
  output out;

  sky130_fd_sc_hd__inv_1 stage1 (.A(in), .Y(out));
endmodule
