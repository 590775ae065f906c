* Tavlo chain deck {{deck}}: {{stages}} stages of {{inverter}} with loaded side loads, {{inverters}} inverters
* ----------------------------------------------------------------------------
* loaded_chain.sp
* The chain check's FO4 chain from its transistor netlists
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option gmin=1e-15 method=trap chgtol=1e-18
.temp {{temperature}}

* Supplies
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* Chain input n0, a PWL source that the control block alters per edge; the path ends at {{output}}
vchain n0 0 pwl(0 0 1 0)

* Stages, each driving the next and three side loads, each side load driving four inverters
{{instances}}

.control
{{control}}
quit
.endc
.end
