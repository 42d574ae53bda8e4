* area.py test case: a device with m=2, which the script does not count.
.subckt top a b
XM1 a b 0 0 sg13_lv_nmos w=2u l=0.13u m=2
.ends
