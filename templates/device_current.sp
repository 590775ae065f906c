* Tavlo device-current deck {{deck}}: on-current of single kit devices
* ----------------------------------------------------------------------------
* device_current.sp
* On-current of single kit devices at one supply
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
.option gmin={{gmin}}
.temp {{temperature}}

* Supply
vvdd vdd 0 {{vdd}}

* Devices, each drain current read through a zero-volt source
{{devices}}

.control
{{control}}
quit
.endc
.end
