* area.py test case: the top names a block that is not defined.
.subckt top a b
x1 a b missing_block
.ends
