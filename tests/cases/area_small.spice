* area.py test case: a top with two copies of a block, a drawn cell and a kit cell.
.subckt top a b VDD VSS
x1 a b VDD VSS blk
x2 b a VDD VSS blk
xd a b drawn_one
xk a b VDD VSS sg13g2_inv_1
xw a VSS cparasitic c=2f
.ends
.subckt blk a b VDD VSS
XM1 a b VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM2 a b VDD VDD sg13_lv_pmos
+ w=4u l=0.25u ng=2 m=1
XR1 a b VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XC1 a VSS cap_cmim w=10e-6 l=5e-6 m=1
.ends
