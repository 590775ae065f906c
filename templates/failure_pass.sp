* Tavlo failure pass deck {{deck}}: every failure bench of {{library}}, Monte Carlo samples
* ----------------------------------------------------------------------------
* failure_pass.sp
* Failure benches of one library under variation
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
{{includes}}
.option gmin=1e-15 method=gear chgtol=1e-18
.temp {{temperature}}

* Each cell's own supply, the loads' supply and ground
{{supplies}}
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* Inputs, PWL sources that the control block alters per supply
{{input_sources}}

* Cells under test and their loads
{{instances}}

* Probe device, the last instance so that every other device draws first
{{probe}}

.control
{{control}}
quit
.endc
.end
