* Tavlo off-current deck {{deck}}: an inverter's nfet and pfet, each alone and off
* ----------------------------------------------------------------------------
* off_current.sp
* Off-currents of an inverter's two devices at one supply
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
.option gmin={{gmin}}
.temp {{temperature}}

* Supply
vvdd vdd 0 {{vdd}}

* Devices, each drawing from the supply through its own zero-volt source
{{devices}}

.control
{{control}}
quit
.endc
.end
