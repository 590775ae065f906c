* Tavlo ideal inverter deck {{deck}}: {{purpose}} at {{temperature}} C
* ----------------------------------------------------------------------------
* ideal_inverter.sp
* Ideal inverter of the margins, tied and swept
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
.option gmin=1e-15
.temp {{temperature}}
.param wp=1

* Supply and swept input
vdd vdd 0 {{vdd}}
vin in 0 0

* Input tied to output, which settles at the switching voltage
xn_tied vm vm 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp_tied vm vm vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15

* The same inverter with its input swept
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15

.control
{{control}}
quit
.endc
.end
