v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {va_res: the Va reservoir, cap_cmim between VA and VSS. It carries the bitline recharge after
each access (R9) and is the Va buffer's dominant-pole capacitor. Hand-written.} -300 -260 0 0 0.3 0.3 {}
C {iopin.sym} -260 -120 0 0 {name=p1 lab=VA}
C {iopin.sym} -260 -80 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C[14:0] model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {C: 15 repeated tiles of 24.5 x 24.5 um (600 um2, 0.90 pF each at 1.5 fF/um2): 13.5 pF at cap
typ, 12.2 pF at cap bcs (0.9x). One access takes Q = 16 x C_BL x Va, about 270 fC, so the dip
is 270 fC / 12.2 pF = 22 mV at bcs, inside 25 mV: C >= Q / (0.9 x 25 mV) = 12 pF (R9).
va_busy at ff_hot (cap bcs, code 15): sawtooth 21.0 mV and busy drop 37.5 mV (limit 40),
against 19.8 and 36.6 mV with 16 tiles; 14 tiles (12.6 pF) would leave the busy drop near
39 mV, scaled from these runs (doc/attempts/macro_area_mim.md).
9,000 um2 of MIM, tiled over the analog blocks and in a strip of its own.} 60 -60 0 0 0.2 0.2 {}
