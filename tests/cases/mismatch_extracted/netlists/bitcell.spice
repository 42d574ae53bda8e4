* bitcell, extracted by Magic
.subckt bitcell BL BLB WL VROW VDD VSS Q QB
.ends bitcell
