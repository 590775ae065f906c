* Tavlo capacitance deck {{deck}}: {{cell}} pin {{pin}}, driven by {{driver}}
* ----------------------------------------------------------------------------
* pin_capacitance.sp
* An input pin, or a capacitor in its place, driven by inv_1
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
{{includes}}
.option gmin=1e-15 method=gear chgtol=1e-18
.temp {{temperature}}

* Supplies
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* Driver, the library's inverter, its input a PWL source that the control block alters per point
vdrive drive 0 pwl(0 0 1 0)
{{driver_instance}}

* Current probe from the driver into the pin
vprobe driven {{node}} 0

* What the driver drives
{{load}}

.control
{{control}}
quit
.endc
.end
