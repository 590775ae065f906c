* Tavlo chain deck {{deck}}: 50 stages of {{cell}}, each with three more loads
* ----------------------------------------------------------------------------
* fo4_chain.sp
* Fanout-of-four inverter chain for the cycle time
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option gmin=1e-15 method=gear chgtol=1e-18
.temp {{temperature}}

* Supplies
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* Input, a PWL source that the control block alters per point
vin n0 0 pwl(0 0 1 0)

* Stages and their loads
{{stages}}

.control
{{control}}
quit
.endc
.end
