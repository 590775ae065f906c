* Made-up legacy device
.subckt sky130_fd_pr__special_nfet_01v8 d g s b
.model special.0 nmos level=54
.ends sky130_fd_pr__special_nfet_01v8
