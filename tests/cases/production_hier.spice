* A 2 x 2 array as the schematic writes one, for tests/test_production.py:
* bitcell instances (devices named as in xschem/bitcell.sch) and a row header
* per row. Hand-written. By the nets alone, cell (R,C)'s PD1 is
* xc_R_C.xmpd1, and so on for each role.
.subckt bitcell BL BLB WL VROW VDD VSS Q QB
XMPU1 Q QB VROW VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPG1 BL WL Q VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPU2 QB Q VROW VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPG2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
.subckt hdr BOOST VA VROW VDD VSS
XMPA VROW BOOST VA VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMNI n1 BOOST VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
.subckt array2x2 WL0 WL1 BOOST0 BOOST1 BL0 BL1 BLB0 BLB1 VA VDD VSS
xh_0 BOOST0 VA vrow_0 VDD VSS hdr
xc_0_0 BL0 BLB0 WL0 vrow_0 VDD VSS q_0_0 qb_0_0 bitcell
xc_0_1 BL1 BLB1 WL0 vrow_0 VDD VSS q_0_1 qb_0_1 bitcell
xh_1 BOOST1 VA vrow_1 VDD VSS hdr
xc_1_0 BL0 BLB0 WL1 vrow_1 VDD VSS q_1_0 qb_1_0 bitcell
xc_1_1 BL1 BLB1 WL1 vrow_1 VDD VSS q_1_1 qb_1_1 bitcell
.ends
