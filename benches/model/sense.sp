* korva-bank model deck: the sense amplifier's input offset.
*
* The senseamp with its inputs held by stiff sources at the common mode vcm
* plus and minus half the difference (the bitlines are held at sense time);
* SAE from a kit inverter driven by a source with a 100 ps edge; DOUT loaded
* by a kit inverter (the next stage). From the reset state (SAE low), SAE
* rises at 0.55 ns and DOUT is read 2 ns later: DOUT high is the decision
* BL above BLB. model/korva_model.py bisects the difference for the point
* where the decision changes (the offset), nominal and with one device's
* threshold moved.

vdds vdd 0 {vsup}
vbl bl 0 {vcm}
vblb blb 0 {vcm}
vnsae nsae 0 pwl(0 {vsup} 0.5n {vsup} 0.6n 0)
xisae sae nsae vdd 0 sg13g2_inv_1
xsa sae bl blb dout vdd 0 senseamp
xload doutb_load dout vdd 0 sg13g2_inv_1
