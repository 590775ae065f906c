* Tavlo slope-factor deck {{deck}}: one nfet_01v8 in subthreshold
* ----------------------------------------------------------------------------
* nfet_slope.sp
* Subthreshold slope of the kit's nfet at one supply
* ----------------------------------------------------------------------------
.lib "{{models}}" {{section}}
.option gmin={{gmin}}
.temp {{temperature}}

* Drain at the supply, gate set per point
vdrain drain 0 {{vdd}}
vgate gate 0 0

* Device under test
xnfet drain gate 0 0 sky130_fd_pr__nfet_01v8 w={{width}} l={{length}}

.control
{{control}}
quit
.endc
.end
