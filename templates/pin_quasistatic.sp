* Tavlo quasi-static deck {{deck}}: {{cell}} pin {{pin}}
* ----------------------------------------------------------------------------
* pin_quasistatic.sp
* An input pin stepped on a DC source with a small AC signal
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
{{includes}}
.option gmin=1e-15
.temp {{temperature}}

* Supplies
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* The pin's source, its DC level altered per point, and the current probe into the pin
vpin drive 0 dc 0 ac 1
vprobe drive {{node}} 0

* Other inputs, the cell and the inverters on its output
{{circuit}}

.control
{{control}}
quit
.endc
.end
