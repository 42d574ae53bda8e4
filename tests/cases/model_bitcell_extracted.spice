* model test case: a bitcell as an extraction writes it (devices renumbered,
* drain and source as drawn, wiring capacitors), sizes unlike the schematic's
* so that each role is told by its size.
.subckt bitcell BL BLB WL VROW VDD VSS Q QB
X0 QB Q VROW VDD sg13_lv_pmos ad=0.105p pd=1.4u as=55.5f ps=0.74u w=0.16u l=0.13u pre_layout=0
X1 VSS QB Q VSS sg13_lv_nmos ad=99f pd=0.89u as=76.125f ps=0.83u w=0.44u l=0.13u pre_layout=0
X2 VROW QB Q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.105p ps=1.4u w=0.17u l=0.13u pre_layout=0
X3 Q WL BL VSS sg13_lv_nmos ad=76.125f pd=0.83u as=0.102p ps=1.28u w=0.31u l=0.13u pre_layout=0
X4 QB Q VSS VSS sg13_lv_nmos ad=76.125f pd=0.83u as=99f ps=0.89u w=0.46u l=0.14u pre_layout=0
X5 BLB WL QB VSS sg13_lv_nmos ad=0.102p pd=1.28u as=76.125f ps=0.83u w=0.32u l=0.13u pre_layout=0
Cw0 BL BLB 1.2968e-16
Cw13 Q QB 3.4102e-16
.ends bitcell
