* Made-up process parameters
.param sw_width_offset = 0
