* Tavlo chain deck {{deck}}: 50 stages of {{cell}}, each with three more loads
* ----------------------------------------------------------------------------
* fo4_chain.sp
* Fanout-of-four inverter chain for the cycle time
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
.include "{{netlist}}"
* Trapezoidal integration: at a step of a fifth of the fastest transition, gear moved the 0.40 V chain delay by
* 0.12 to 0.18% from the same sample at a fiftieth, and trap by under 0.05% (check step)
.option gmin=1e-15 method=trap chgtol=1e-18
.temp {{temperature}}

* Supplies
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* Input, a PWL source that the control block alters per point
vin n0 0 pwl(0 0 1 0)

* Stages and their loads
{{stages}}

* Probe device, the last instance so that every other device draws first
{{probe}}

.control
{{control}}
quit
.endc
.end
