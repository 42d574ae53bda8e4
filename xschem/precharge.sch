v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {korva-bank bitline precharge and equaliser. Ports: PRE_N BL BLB VA VDD VSS.
On while PRE_N is low: BL and BLB to VA, and BL to BLB. n-wells on VDD;
VSS is not used here (the port keeps the column's supply pair whole).} -40 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=PRE_N}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VA}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
T {VA to BL, 0.60/0.13: with gate drive Va (0.75 to 0.90 V) it pulls an
18 fF bitline from 0 to within 5 mV of VA in under 4 ns at ss, -40 C} 140 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=MP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l1 lab=VA}
C {lab_pin.sym} 80 -240 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 120 -210 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 120 -240 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -240 0 0 {name=MP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l5 lab=VA}
C {lab_pin.sym} 480 -240 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 520 -210 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 520 -240 0 0 {name=l8 lab=VDD}
T {VA to BLB, the same as VA to BL} 540 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {equaliser BL to BLB, 0.40/0.13: shares the charge of the side left at VA
with the side that fell, so both reach VA from the middle} 340 -60 0 0 0.2 0.2 {}
