* Tavlo path deck paths_test: timed_path, 16 stages from in to out
* ----------------------------------------------------------------------------
* timed_path.sp
* One gate path from its cells' transistor netlists
* ----------------------------------------------------------------------------
.lib "models.lib" tt
.include "../../netlists/sky130_fd_sc_hd__inv_1.spice"
.include "../../netlists/sky130_fd_sc_hd__nand2_1.spice"
.include "../../netlists/sky130_fd_sc_hd__buf_1.spice"
.option gmin=1e-15 method=gear chgtol=1e-18
.temp 25

* Supplies; tied side inputs sit on these rails
vvpwr vpwr 0 0.4
vvgnd vgnd 0 0

* Path input, a PWL source that the control block alters per edge
vpath in 0 pwl(0 0 1 0)

* Path stages, extra loads and the output load
xstage1 in vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__inv_1
xstage2 n1 vpwr vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__nand2_1
xstage3 vpwr n2 vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__nand2_1
xstage4 n3 vgnd vgnd vpwr vpwr n4 sky130_fd_sc_hd__inv_1
xstage5 n4 vgnd vgnd vpwr vpwr n5 sky130_fd_sc_hd__buf_1
xstage6 vpwr n5 vgnd vgnd vpwr vpwr n6 sky130_fd_sc_hd__nand2_1
xstage7 n6 vgnd vgnd vpwr vpwr n7 sky130_fd_sc_hd__inv_1
xstage8 n7 vpwr vgnd vgnd vpwr vpwr n8 sky130_fd_sc_hd__nand2_1
xstage9 vpwr n8 vgnd vgnd vpwr vpwr n9 sky130_fd_sc_hd__nand2_1
xstage10 n9 vgnd vgnd vpwr vpwr n10 sky130_fd_sc_hd__inv_1
xstage11 n10 vpwr vgnd vgnd vpwr vpwr n11 sky130_fd_sc_hd__nand2_1
xstage12 n11 vgnd vgnd vpwr vpwr n12 sky130_fd_sc_hd__inv_1
xstage13 vpwr n12 vgnd vgnd vpwr vpwr n13 sky130_fd_sc_hd__nand2_1
xstage14 n13 vgnd vgnd vpwr vpwr n14 sky130_fd_sc_hd__buf_1
xstage15 n14 vgnd vgnd vpwr vpwr n15 sky130_fd_sc_hd__inv_1
xstage16 n15 vpwr vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__nand2_1
xextra3 n3 vgnd vgnd vpwr vpwr load3 sky130_fd_sc_hd__inv_1
xextra6a n6 vgnd vgnd vpwr vpwr load6a sky130_fd_sc_hd__inv_1
xextra6b n6 vgnd vgnd vpwr vpwr load6b sky130_fd_sc_hd__buf_1
xextra9 n9 vgnd vgnd vpwr vpwr load9 sky130_fd_sc_hd__inv_1
xextra12 n12 vgnd vgnd vpwr vpwr load12 sky130_fd_sc_hd__inv_1
xextra14 n14 vpwr vgnd vgnd vpwr vpwr load14 sky130_fd_sc_hd__nand2_1
cload out 0 2e-15

.control
* rising input
alter @vpath[pwl] = [ 0 0 1e-07 0 8.5e-07 0.4 ]
tran 1e-08 2e-05 0 1e-08
meas tran tdelay trig v(in) val=0.2 rise=1 targ v(out) val=0.2 rise=1
echo "@ deck=paths_test point=0 edge=rise delay=$&tdelay"
destroy all
* falling input
alter @vpath[pwl] = [ 0 0.4 1e-07 0.4 8.5e-07 0 ]
tran 1e-08 2e-05 0 1e-08
meas tran tdelay trig v(in) val=0.2 fall=1 targ v(out) val=0.2 fall=1
echo "@ deck=paths_test point=1 edge=fall delay=$&tdelay"
destroy all
quit
.endc
.end
