* Made-up model library for the run-model tests: one process section with a parameter file, a device file
* and a legacy corner file, and an mc section whose parameter file includes another
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include "parameters_tt.spice"
.include "devices.spice"
.include "corner_tt.spice"
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include "parameters_tt.spice"
.include "devices.spice"
.include "corner_tt.spice"
.endl tt_mm

.lib mc
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=1
.include "parameters_tt.spice"
.include "devices.spice"
.include "montecarlo.spice"
.endl mc
