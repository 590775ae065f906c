* ----------------------------------------------------------------------------
* loaded_chain_by_hand.sp
* Independent four-stage loaded chain for the chain deck test
* ----------------------------------------------------------------------------
* Two copies of the chain in one transient: one driven by a rising ramp of 50 ps from 20 to 80 percent
* (83.333 ps end to end) and one by a falling ramp of 200 ps (333.333 ps end to end), both starting at 100 ps.
* A stage is an inverter whose output also drives three side inverters, each of which drives four inverters
* with open outputs. The fourth stage's output drives one more inverter, itself loaded by four. Delays and
* transitions are taken from crossings found with when, then subtracted. The test fills in the model library
* and the netlist that it cut from the kit.
.lib "{{models}}" tt
.include "{{netlist}}"
.temp 25
.option gmin=1e-15 method=gear chgtol=1e-18

* An inverter that drives four inverters with open outputs
.subckt loaded in supply
xdriver in 0 0 supply supply mid sky130_fd_sc_hd__inv_1
xload1 mid 0 0 supply supply open1 sky130_fd_sc_hd__inv_1
xload2 mid 0 0 supply supply open2 sky130_fd_sc_hd__inv_1
xload3 mid 0 0 supply supply open3 sky130_fd_sc_hd__inv_1
xload4 mid 0 0 supply supply open4 sky130_fd_sc_hd__inv_1
.ends

* A stage and its three side loads
.subckt stage in out supply
xinverter in 0 0 supply supply out sky130_fd_sc_hd__inv_1
xside1 out supply loaded
xside2 out supply loaded
xside3 out supply loaded
.ends

* Four stages and the fourth stage's next inverter
.subckt chain in out supply
xstage1 in a1 supply stage
xstage2 a1 a2 supply stage
xstage3 a2 a3 supply stage
xstage4 a3 out supply stage
xnext out supply loaded
.ends

vdd supply 0 1.8
vup aup 0 pwl(0 0 100p 0 183.333333p 1.8)
vdown adown 0 pwl(0 1.8 100p 1.8 433.333333p 0)
xup aup yup supply chain
xdown adown ydown supply chain

.control
tran 0.25p 1n
meas tran up_in when v(aup)=0.9 rise=1
meas tran up_out when v(yup)=0.9 rise=1
meas tran up_low when v(yup)=0.36 rise=1
meas tran up_high when v(yup)=1.44 rise=1
meas tran down_in when v(adown)=0.9 fall=1
meas tran down_out when v(ydown)=0.9 fall=1
meas tran down_high when v(ydown)=1.44 fall=1
meas tran down_low when v(ydown)=0.36 fall=1
let rise_delay = up_out - up_in
let rise_transition = up_high - up_low
let fall_delay = down_out - down_in
let fall_transition = down_low - down_high
echo "@ point=0 rise_delay=$&rise_delay rise_transition=$&rise_transition fall_delay=$&fall_delay fall_transition=$&fall_transition"
quit
.endc
.end
