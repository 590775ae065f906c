* Tavlo power chain deck {{deck}}: {{stages}} stages of {{inverter}}, odd and even stages on their own supplies
* ----------------------------------------------------------------------------
* power_chain.sp
* Inverter chain whose odd and even stages draw from two sources
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option gmin=1e-15 method=gear chgtol=1e-18
.temp {{temperature}}

* Supplies of the odd stages, the even stages and the last stage's load, and ground
vodd vodd 0 {{vdd}}
veven veven 0 {{vdd}}
vlast vlast 0 {{vdd}}
vvgnd vgnd 0 0

* Chain input n0, a PWL source that the control block alters per edge
vchain n0 0 pwl(0 0 1 0)

* Stages, each output loaded by a capacitor and the next stage
{{instances}}

.control
{{control}}
quit
.endc
.end
