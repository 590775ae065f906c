* Made-up device file whose bin limit is not a number
.subckt sky130_fd_pr__nfet_01v8 d g s b
.model nmodel.0 nmos lmin = 1.5e-07 lmax = one wmin = 4.2e-07 wmax = 6.5e-07
.ends sky130_fd_pr__nfet_01v8
