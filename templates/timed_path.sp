* Tavlo path deck {{deck}}: {{design}}, {{stages}} stages from {{input}} to {{output}}
* ----------------------------------------------------------------------------
* timed_path.sp
* One gate path from its cells' transistor netlists
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
{{includes}}
.option gmin=1e-15 method=gear chgtol=1e-18
.temp {{temperature}}

* Supplies; tied side inputs sit on these rails
vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0

* Path input, a PWL source that the control block alters per edge
vpath {{input}} 0 pwl(0 0 1 0)

* Path stages, extra loads and the output load
{{instances}}
cload {{output}} 0 {{load}}

.control
{{control}}
quit
.endc
.end
