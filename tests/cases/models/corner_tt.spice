* Made-up legacy corner file
.include "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
.include "other_device__tt.pm3.spice"
