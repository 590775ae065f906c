* Tavlo failure bench {{deck}}: {{cell}} into four {{load}}
* ----------------------------------------------------------------------------
* failure_bench.sp
* Cell on its own supply, inputs at VOL and VOH
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
{{includes}}
.option gmin=1e-15 method=gear chgtol=1e-18
.temp {{temperature}}

* The cell's own supply, the loads' supply and ground
vdut vdut 0 {{vdd}}
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* Inputs, PWL sources that the control block alters per point
{{input_sources}}

* Cell under test and its loads
{{instances}}

* Probe device, the last instance so that every other device draws first
{{probe}}

.control
{{control}}
quit
.endc
.end
