* area.py test case: a width that is not a number.
.subckt top a b
XM1 a b 0 0 sg13_lv_nmos w=2x l=0.13u
.ends
