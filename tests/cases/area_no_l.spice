* area.py test case: a device without its l.
.subckt top a b
XM1 a b 0 0 sg13_lv_nmos w=2u
.ends
