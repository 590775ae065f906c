* Made-up global draws, with an include as the kit's montecarlo.spice has
.param sw_width_offset_mc = 0
.include "parameters_tt.spice"
