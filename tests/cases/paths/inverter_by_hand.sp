* ----------------------------------------------------------------------------
* inverter_by_hand.sp
* Independent one-inverter deck for the path deck test
* ----------------------------------------------------------------------------
* Two copies of the inverter in one transient: one driven by a rising ramp and one by a falling ramp, each
* with its own 5 fF load. Each ramp takes 100 ps from 20 to 80 percent, so 166.667 ps end to end. Delays
* are taken from 0.9 V crossings found with when, then subtracted. The test fills in the model library and
* the netlist that it cut from the kit.
.lib "{{models}}" tt
.include "{{netlist}}"
.temp 25
.option gmin=1e-15

vdd supply 0 1.8
vup aup 0 pwl(0 0 200p 0 366.667p 1.8)
vdown adown 0 pwl(0 1.8 200p 1.8 366.667p 0)
xup aup 0 0 supply supply yup sky130_fd_sc_hd__inv_1
xdown adown 0 0 supply supply ydown sky130_fd_sc_hd__inv_1
cup yup 0 5f
cdown ydown 0 5f

.control
tran 0.1p 1.5n
meas tran up_in when v(aup)=0.9 rise=1
meas tran up_out when v(yup)=0.9 fall=1
meas tran down_in when v(adown)=0.9 fall=1
meas tran down_out when v(ydown)=0.9 rise=1
let rising_input = up_out - up_in
let falling_input = down_out - down_in
echo "@ point=0 rise=$&rising_input fall=$&falling_input"
quit
.endc
.end
