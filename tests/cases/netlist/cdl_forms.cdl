* Hand-written CDL with the forms the converter meets
.SUBCKT cdl_forms A Y VDD VSS
*.PININFO A:I Y:O VDD:I VSS:I
MN1 Y A VSS VSS nfet_01v8 m=1 w=0.42 l=0.15 mult=1 $ pull-down
+ topography=normal area=0.063 perim=1.14
MP1 Y A VDD VDD $[pfet_01v8_hvt] m=1 w=0.84e-6 l=0.15e-6 mult=1
+ sa=0.265 sb=0.265 sd=0.28
DD1 VSS A diode_pw2nd_05v5 area=0.4347 perim=2.64
XSUB Y VDD VSS cdl_leaf
R1 Y VSS 1k
.ENDS cdl_forms
.SUBCKT cdl_leaf Y VDD VSS
MN2 Y VDD VSS VSS sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 topography=normal
.ENDS
