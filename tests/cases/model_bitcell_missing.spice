* model test case: a bitcell without its QB-side pull-up.
.subckt bitcell BL BLB WL VROW VDD VSS Q QB
XMPU1 Q QB VROW VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPG1 Q WL BL VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPG2 QB WL BLB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
