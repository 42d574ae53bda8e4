* A 2 x 2 array as an extraction writes one, for tests/test_production.py:
* flat, devices numbered in no order, some with drain and source swapped, two
* row-header devices on no cell's nets, and wiring capacitors. Hand-written.
* The answer, by the nets alone (Q on the BL side, as in xschem/bitcell.sch):
*   cell (0,0): PD1 X3  PD2 X12 PU1 X7  PU2 X20 PG1 X15 PG2 X23
*   cell (0,1): PD1 X18 PD2 X10 PU1 X21 PU2 X9  PG1 X1  PG2 X5
*   cell (1,0): PD1 X14 PD2 X0  PU1 X11 PU2 X24 PG1 X8  PG2 X17
*   cell (1,1): PD1 X22 PD2 X6  PU1 X2  PU2 X16 PG1 X19 PG2 X13
.subckt array2x2 WL0 WL1 BOOST0 BOOST1 BL0 BL1 BLB0 BLB1 VA VDD VSS
X0 qb_1_0 q_1_0 VSS VSS sg13_lv_nmos ad=76.125f pd=0.83u as=99f ps=0.89u w=0.45u l=0.13u pre_layout=0
X1 BL1 WL0 q_0_1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=76.125f ps=0.83u w=0.3u l=0.13u pre_layout=0
X2 vrow_1 qb_1_1 q_1_1 VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.105p ps=1.4u w=0.15u l=0.13u pre_layout=0
X3 q_0_0 qb_0_0 VSS VSS sg13_lv_nmos ad=76.125f pd=0.83u as=99f ps=0.89u w=0.45u l=0.13u pre_layout=0
X4 vrow_0 xh_0_ga VA VDD sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X5 qb_0_1 WL0 BLB1 VSS sg13_lv_nmos ad=76.125f pd=0.83u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 VSS q_1_1 qb_1_1 VSS sg13_lv_nmos ad=99f pd=0.89u as=76.125f ps=0.83u w=0.45u l=0.13u pre_layout=0
X7 q_0_0 qb_0_0 vrow_0 VDD sg13_lv_pmos ad=0.105p pd=1.4u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X8 q_1_0 WL1 BL0 VSS sg13_lv_nmos ad=76.125f pd=0.83u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X9 qb_0_1 q_0_1 vrow_0 VDD sg13_lv_pmos ad=0.105p pd=1.4u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X10 qb_0_1 q_0_1 VSS VSS sg13_lv_nmos ad=76.125f pd=0.83u as=99f ps=0.89u w=0.45u l=0.13u pre_layout=0
X11 q_1_0 qb_1_0 vrow_1 VDD sg13_lv_pmos ad=0.105p pd=1.4u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X12 VSS q_0_0 qb_0_0 VSS sg13_lv_nmos ad=99f pd=0.89u as=76.125f ps=0.83u w=0.45u l=0.13u pre_layout=0
X13 BLB1 WL1 qb_1_1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=76.125f ps=0.83u w=0.3u l=0.13u pre_layout=0
X14 VSS qb_1_0 q_1_0 VSS sg13_lv_nmos ad=99f pd=0.89u as=76.125f ps=0.83u w=0.45u l=0.13u pre_layout=0
X15 q_0_0 WL0 BL0 VSS sg13_lv_nmos ad=76.125f pd=0.83u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X16 vrow_1 q_1_1 qb_1_1 VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.105p ps=1.4u w=0.15u l=0.13u pre_layout=0
X17 qb_1_0 WL1 BLB0 VSS sg13_lv_nmos ad=76.125f pd=0.83u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X18 q_0_1 qb_0_1 VSS VSS sg13_lv_nmos ad=76.125f pd=0.83u as=99f ps=0.89u w=0.45u l=0.13u pre_layout=0
X19 BL1 WL1 q_1_1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=76.125f ps=0.83u w=0.3u l=0.13u pre_layout=0
X20 vrow_0 q_0_0 qb_0_0 VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.105p ps=1.4u w=0.15u l=0.13u pre_layout=0
X21 vrow_0 qb_0_1 q_0_1 VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.105p ps=1.4u w=0.15u l=0.13u pre_layout=0
X22 q_1_1 qb_1_1 VSS VSS sg13_lv_nmos ad=76.125f pd=0.83u as=99f ps=0.89u w=0.45u l=0.13u pre_layout=0
X23 BLB0 WL0 qb_0_0 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=76.125f ps=0.83u w=0.3u l=0.13u pre_layout=0
X24 qb_1_0 q_1_0 vrow_1 VDD sg13_lv_pmos ad=0.105p pd=1.4u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X25 VDD xh_1_ga vrow_1 VDD sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X26 xh_0_ga BOOST0 VSS VSS sg13_lv_nmos ad=0.135p pd=1.5u as=89.99999f ps=0.9u w=0.3u l=0.13u pre_layout=0
Cw0 BL0 BLB0 1.2968e-16
Cw1 BL0 q_0_0 7.409e-17
Cw2 q_1_1 qb_1_1 3.84e-18
Cw3 vrow_0 VSS 5.439e-17
.ends
