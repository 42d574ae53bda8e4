* korva-bank model deck: the bitcell's write margin at write bias.
*
* The cell on a write row: VROW and the high bitline held at the level (Va
* or Va - 40 mV), WL at VDD. For the write of Q = 0 the cell starts at Q = 1
* and BL is swept down from the level; for the write of Q = 1 it starts at
* Q = 0 and BLB is swept down (model/korva_model.py runs this deck once for
* each, with qset and qbset the held state). Each sweep is a DC sweep that
* starts from the held state (.nodeset) and follows it: the cell flips where
* that state ends, and the low bitline's voltage there is the margin (the
* highest low-bitline voltage that still flips the cell, as write_margin
* defines it). A cell that cannot hold its old state at the level flips at
* the level: its margin is the level, as in write_margin. The model sets the
* level and the moved thresholds in the .control part it adds.

vdds vdd 0 {vsup}
vwl wl 0 {vsup}
vrow vrow 0 0.8
vbl bl 0 0.8
vblb blb 0 0.8
xcell bl blb wl vrow vdd 0 q qb bitcell
.nodeset v(q)={qset} v(qb)={qbset}
