* model test case: a latch-type sense amplifier, as xschem writes one, with
* its pair 2.0/0.25, latch NMOS 1.0/0.25 and latch PMOS 0.5/0.13 (the output
* stage left out: the model reads the pair and the latch by their nets).
.subckt senseamp SAE BL BLB DOUT VDD VSS
XMT TAIL SAE VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM1 X1 BL TAIL VSS sg13_lv_nmos w=2.0u l=0.25u ng=1 m=1
XM2 X2 BLB TAIL VSS sg13_lv_nmos w=2.0u l=0.25u ng=1 m=1
XM3 O1 O2 X1 VSS sg13_lv_nmos w=1.0u l=0.25u ng=1 m=1
XM4 O2 O1 X2 VSS sg13_lv_nmos w=1.0u l=0.25u ng=1 m=1
XM5 O1 O2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XM6 O2 O1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XM7 O1 SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XM8 X1 SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XM9 X2 SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XM10 O2 SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ends
