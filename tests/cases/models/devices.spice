* Made-up device file: nfet with four bins out of order, pfet with two, and a device without bins
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1
Mnfet d g s b nmodel l={l} w={w} nf={nf}
* a comment between a card and its continuation
+ ad=0
.model nmodel.2 nmos
+ level = 54 lmin = 1.5e-07 lmax = 1.8e-07
+ wmin = 1e-06 wmax = 3e-06
.model nmodel.0 nmos
+ level = 54 lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 6.5e-07
.model nmodel.1 nmos
+ level = 54 lmin = 1.5e-07 lmax = 1.8e-07 wmin = 6.5e-07 wmax = 1e-06
.model nmodel.3 nmos
+ level = 54 lmin = 1.8e-07 lmax = 2.5e-07 wmin = 4.2e-07 wmax = 6.5e-07
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
Mpfet d g s b pmodel l=1 w=1
.model pmodel.0 pmos lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 1e-06
.model pmodel.1 pmos lmin = 1.5e-07 lmax = 1.8e-07 wmin = 1e-06 wmax = 7e-06
.ends sky130_fd_pr__pfet_01v8_hvt
.subckt sky130_fd_pr__res_generic_nd r0 r1
R1 r0 r1 100
.model unbinned r
.ends sky130_fd_pr__res_generic_nd
