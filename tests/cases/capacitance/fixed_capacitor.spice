* Hand-written case: a 2 fF capacitor from A to ground in a cell's place, its output held low
.subckt fixed_capacitor A VGND VNB VPB VPWR Y
C1 A VGND 2f
R1 Y VGND 1k
.ends
