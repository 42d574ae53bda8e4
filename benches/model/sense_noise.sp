* korva-bank model deck: the sense amplifier's noise, an estimate from .noise.
*
* ngspice has no periodic noise analysis, and its devices are silent in a
* transient: the noise of the clocked sense amplifier is estimated from a
* .noise analysis about one operating point that stands in for the start of
* its decision: both inputs at the common mode vcm, and SAE's driver input
* set (by bisection over .op runs) where the input pair's drains (X1, X2) sit at
* half the supply, so that the pair conducts in saturation against the
* half-on resets. The output is the differential voltage of X1 and X2,
* integrated over 1 kHz to 100 GHz, and referred to the input by the gain
* from BL to that output (an .ac at 1 kHz at the same point). KLU breaks
* .noise: this deck runs on Sparse.

.options sparse
vdds vdd 0 {vsup}
vbl bl 0 dc {vcm} ac 1
vblb blb 0 {vcm}
vnsae nsae 0 0
xisae sae nsae vdd 0 sg13g2_inv_1
xsa sae bl blb dout vdd 0 senseamp
xload doutb_load dout vdd 0 sg13g2_inv_1
