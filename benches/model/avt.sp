* korva-bank model deck: threshold mismatch of single devices (the A_VT fit).
*
* Single sg13_lv devices at three sizes each, NMOS and PMOS, many copies of
* each size in one fixed-seed mismatch run (the kit's mismatch sections,
* a seed of the model's own). Each copy has its own drain source, 50 mV
* across its channel; the gates of each type share one swept source. The
* threshold of a copy is its gate voltage at a drain current of 100 nA x W/L
* (the constant-current threshold); model/korva_model.py types the copies
* after this file and fits sigma_VT = A_VT / sqrt(W L) over the sizes.

vdds vdd 0 {vsup}
* NMOS: source and body at 0, gate swept up from 0
vgn gn 0 0
* PMOS: source and body at VDD, gate swept down from VDD (vgp is VDD - VG)
vgp vdd gp 0
