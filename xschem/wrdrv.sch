v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {korva-bank write driver. Ports: WR_EN DIN BL BLB VA VDD VSS.
While WR_EN is high, an NMOS pair pulls the 0 side to VSS: BLB for DIN = 1
(writes Q = 1), BL for DIN = 0. A cross-coupled PMOS pair to VA holds the other
side at VA, through an enable PMOS that is on only while WR_EN is high: in a
read the pair would hold the undischarged bitline at VA, and the read row's
cells (on VDD) would feed it through their pull-ups and access devices, which
sagged the read row's supply by 55 mV at ff_hot. n-wells on VDD.} -40 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=WR_EN}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=DIN}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=BL}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=BLB}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=VA}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VSS}
T {data inverter 0.30 n / 0.30 p} -40 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MPI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=DIN}
C {lab_pin.sym} 20 -350 0 0 {name=l3 lab=DINB}
C {lab_pin.sym} 20 -380 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MNI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=DINB}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=DIN}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=VSS}
T {pull-downs 0.80/0.13, two in series (WR_EN next to the bitline, so the
bitline sees one drain): about 2.5 kOhm, so an 18 fF bitline falls from Va
below 50 mV in well under 1 ns at ss, -40 C, against the cell's access device} 240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MN1A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 280 -280 0 0 {name=l10 lab=WR_EN}
C {lab_pin.sym} 320 -250 0 0 {name=l11 lab=S1}
C {lab_pin.sym} 320 -280 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=MN1B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 280 -180 0 0 {name=l14 lab=DINB}
C {lab_pin.sym} 320 -150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -180 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=MN2A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -310 0 0 {name=l17 lab=BLB}
C {lab_pin.sym} 480 -280 0 0 {name=l18 lab=WR_EN}
C {lab_pin.sym} 520 -250 0 0 {name=l19 lab=S2}
C {lab_pin.sym} 520 -280 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -180 0 0 {name=MN2B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 480 -180 0 0 {name=l22 lab=DIN}
C {lab_pin.sym} 520 -150 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -180 0 0 {name=l24 lab=VSS}
T {cross-coupled 0.40/0.13: once one side falls, the other is held at VA
against the cell's pull on it; off (gate at VA) on the falling side} 700 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=MP1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 0 {name=l25 lab=VAS}
C {lab_pin.sym} 680 -380 0 0 {name=l26 lab=BLB}
C {lab_pin.sym} 720 -350 0 0 {name=l27 lab=BL}
C {lab_pin.sym} 720 -380 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -380 0 0 {name=MP2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -410 0 0 {name=l29 lab=VAS}
C {lab_pin.sym} 880 -380 0 0 {name=l30 lab=BL}
C {lab_pin.sym} 920 -350 0 0 {name=l31 lab=BLB}
C {lab_pin.sym} 920 -380 0 0 {name=l32 lab=VDD}
T {enable inverter 0.30 n / 0.30 p: WR_ENB for the enable PMOS} 1100 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -580 0 0 {name=MPW l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -610 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1080 -580 0 0 {name=l34 lab=WR_EN}
C {lab_pin.sym} 1120 -550 0 0 {name=l35 lab=WR_ENB}
C {lab_pin.sym} 1120 -580 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -480 0 0 {name=MNW l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -510 0 0 {name=l37 lab=WR_ENB}
C {lab_pin.sym} 1080 -480 0 0 {name=l38 lab=WR_EN}
C {lab_pin.sym} 1120 -450 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 -480 0 0 {name=l40 lab=VSS}
T {enable PMOS 0.80/0.13: twice the pair's width, so the pair still holds
the high side at VA in a write; gate WR_ENB, off in reads and idle} 1300 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -580 0 0 {name=MPE l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -610 0 0 {name=l41 lab=VA}
C {lab_pin.sym} 1280 -580 0 0 {name=l42 lab=WR_ENB}
C {lab_pin.sym} 1320 -550 0 0 {name=l43 lab=VAS}
C {lab_pin.sym} 1320 -580 0 0 {name=l44 lab=VDD}
