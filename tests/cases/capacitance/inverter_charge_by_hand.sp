* Hand-written case: hd inv_1 drives the pin of another hd inv_1 at 0.40 V, whose output drives four more.
* The driver's input falls on a straight ramp of 3 us between 20% and 80% (5 us rail to rail) from 0.25 us,
* and the transient is written to an ascii raw file.
.lib "{{models}}" tt
.include "{{netlist}}"
.option gmin=1e-15 method=gear chgtol=1e-18
.temp 25

vvpwr vpwr 0 0.4
vvgnd vgnd 0 0
vdrive drive 0 pwl(0 0.4 0.25u 0.4 5.25u 0)
xdriver drive vgnd vgnd vpwr vpwr driven sky130_fd_sc_hd__inv_1
vprobe driven pin 0
xdut pin vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__inv_1
xload1 out vgnd vgnd vpwr vpwr out1 sky130_fd_sc_hd__inv_1
xload2 out vgnd vgnd vpwr vpwr out2 sky130_fd_sc_hd__inv_1
xload3 out vgnd vgnd vpwr vpwr out3 sky130_fd_sc_hd__inv_1
xload4 out vgnd vgnd vpwr vpwr out4 sky130_fd_sc_hd__inv_1

.control
tran 60n 35.25u 0 60n
set filetype=ascii
write {{raw}} time v(pin) i(vprobe)
quit
.endc
.end
