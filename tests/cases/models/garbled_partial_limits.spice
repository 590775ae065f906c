* Made-up device file whose model card gives two of the four bin limits
.subckt sky130_fd_pr__nfet_01v8 d g s b
.model nmodel.0 nmos lmin = 1.5e-07 lmax = 1.8e-07
.ends sky130_fd_pr__nfet_01v8
