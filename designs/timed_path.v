// ----------------------------------------------------------------------------
// timed_path.v
// Sixteen-stage inverter, NAND and buffer path for the paths check
// ----------------------------------------------------------------------------
// Every nand2_1 has its side input tied high (1'b1); the path enters nand2_1 on A in some stages and on B in
// others. The extra loads only load a path net, and their outputs go nowhere. The check writes the
// sky130_fd_sc_hdll copy by replacing the library prefix.
module timed_path (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15;
  wire load3, load6a, load6b, load9, load12, load14;

  // Path
  sky130_fd_sc_hd__inv_1   stage1  (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 stage2  (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__nand2_1 stage3  (.A(1'b1), .B(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1   stage4  (.A(n3), .Y(n4));
  sky130_fd_sc_hd__buf_1   stage5  (.A(n4), .X(n5));
  sky130_fd_sc_hd__nand2_1 stage6  (.A(1'b1), .B(n5), .Y(n6));
  sky130_fd_sc_hd__inv_1   stage7  (.A(n6), .Y(n7));
  sky130_fd_sc_hd__nand2_1 stage8  (.A(n7), .B(1'b1), .Y(n8));
  sky130_fd_sc_hd__nand2_1 stage9  (.A(1'b1), .B(n8), .Y(n9));
  sky130_fd_sc_hd__inv_1   stage10 (.A(n9), .Y(n10));
  sky130_fd_sc_hd__nand2_1 stage11 (.A(n10), .B(1'b1), .Y(n11));
  sky130_fd_sc_hd__inv_1   stage12 (.A(n11), .Y(n12));
  sky130_fd_sc_hd__nand2_1 stage13 (.A(1'b1), .B(n12), .Y(n13));
  sky130_fd_sc_hd__buf_1   stage14 (.A(n13), .X(n14));
  sky130_fd_sc_hd__inv_1   stage15 (.A(n14), .Y(n15));
  sky130_fd_sc_hd__nand2_1 stage16 (.A(n15), .B(1'b1), .Y(out));

  // Extra loads: one cell on stages 3, 9, 12 and 14, two on stage 6
  sky130_fd_sc_hd__inv_1   extra3  (.A(n3), .Y(load3));
  sky130_fd_sc_hd__inv_1   extra6a (.A(n6), .Y(load6a));
  sky130_fd_sc_hd__buf_1   extra6b (.A(n6), .X(load6b));
  sky130_fd_sc_hd__inv_1   extra9  (.A(n9), .Y(load9));
  sky130_fd_sc_hd__inv_1   extra12 (.A(n12), .Y(load12));
  sky130_fd_sc_hd__nand2_1 extra14 (.A(n14), .B(1'b1), .Y(load14));
endmodule
