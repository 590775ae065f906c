* Tavlo driver deck {{deck}}: {{inverter}}, {{stages}} stages of an FO4 chain with loaded side loads
* ----------------------------------------------------------------------------
* driver_waveform.sp
* Edges of the library's inverter inside its FO4 chain
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option gmin=1e-15 method=gear chgtol=1e-18
.temp {{temperature}}

* Supplies
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* Chain input, a PWL source that the control block alters per edge
vchain n0 0 pwl(0 0 1 0)

* Stages, each driving the next and three side loads, each side load driving four inverters
{{instances}}

.control
{{control}}
quit
.endc
.end
