v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {korva-bank row header. Ports: BOOST VA VROW VDD VSS.
BOOST high: VROW on VDD (the row reads); BOOST low: VROW on VA (retain, write).
Break before make: two cross-coupled NAND2 gates; GA (VDD header gate) can fall
only once GB (VA header gate) is high, and GB can fall only once GA is high.} -40 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=BOOST}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VA}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VROW}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=VSS}
T {input inverter, 0.30 n / 0.30 p: drives one NAND2 input} -40 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MPI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=BOOST}
C {lab_pin.sym} 20 -350 0 0 {name=l3 lab=BOOSTB}
C {lab_pin.sym} 20 -380 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MNI l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=BOOSTB}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=BOOST}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=VSS}
T {NAND2 GA = NAND(BOOST, GB): n 0.30 (two in series), p 0.30;
it drives the VDD header's gate (about 2 fF) in well under 0.2 ns} 260 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=MP1A l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -410 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -380 0 0 {name=l10 lab=BOOST}
C {lab_pin.sym} 320 -350 0 0 {name=l11 lab=GA}
C {lab_pin.sym} 320 -380 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=MP1B l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -380 0 0 {name=l14 lab=GB}
C {lab_pin.sym} 420 -350 0 0 {name=l15 lab=GA}
C {lab_pin.sym} 420 -380 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MN1A l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l17 lab=GA}
C {lab_pin.sym} 280 -280 0 0 {name=l18 lab=BOOST}
C {lab_pin.sym} 320 -250 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 320 -280 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=MN1B l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 280 -180 0 0 {name=l22 lab=GB}
C {lab_pin.sym} 320 -150 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -180 0 0 {name=l24 lab=VSS}
T {NAND2 GB = NAND(BOOSTB, GA): same sizes; drives the VA header's gate} 600 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -380 0 0 {name=MP2A l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -410 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 620 -380 0 0 {name=l26 lab=BOOSTB}
C {lab_pin.sym} 660 -350 0 0 {name=l27 lab=GB}
C {lab_pin.sym} 660 -380 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -380 0 0 {name=MP2B l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -410 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 720 -380 0 0 {name=l30 lab=GA}
C {lab_pin.sym} 760 -350 0 0 {name=l31 lab=GB}
C {lab_pin.sym} 760 -380 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -280 0 0 {name=MN2A l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -310 0 0 {name=l33 lab=GB}
C {lab_pin.sym} 620 -280 0 0 {name=l34 lab=BOOSTB}
C {lab_pin.sym} 660 -250 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 660 -280 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -180 0 0 {name=MN2B l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -210 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 620 -180 0 0 {name=l38 lab=GA}
C {lab_pin.sym} 660 -150 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 660 -180 0 0 {name=l40 lab=VSS}
T {VDD header 2.5/0.13 (drawn as five 0.5 um fingers): lifts the row (about
30 fF, Va to VDD), then carries the read current of the row's 16 cells, whose
1 nodes on VDD charge their bitlines up from Va through the access devices.
The read row's worst sag under VDD from 1 ns after its wordline opens (limit
20 mV, pattern_row_supply), pattern runs on the extracted array:
  1.0 um: 21.3 mV at tt, 13 of 16 reads over;
  1.5 um: 13.6 mV at tt, 16.1 at fs_hot, 23.0 at ff_hot (13 of 16 over);
  2.5 um: 8.0 mV at tt, 13.2 at ff_hot, none over.
The sag scales as 1/W. Off, it leaks into the row with VDD - Va across it,
and that current leaves through the VA header into VA: at ff_hot the array's
VDD current is 0.207 uA with 1.0 um, 0.334 uA with 2.5 um; retention (VDD
plus VA current) stays 0.653 uA of 2 uA (extracted array, signoff/array.toml).
A longer device leaks less but is slower.} 900 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -380 0 0 {name=MPH l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 920 -380 0 0 {name=l42 lab=GA}
C {lab_pin.sym} 960 -350 0 0 {name=l43 lab=VROW}
C {lab_pin.sym} 960 -380 0 0 {name=l44 lab=VDD}
T {VA header 2.0/0.13: returns the row to VA in P4 and carries the
write and retention current of the row's 16 cells; at 1.0 um the cells'
flipping in a write pulled the row 26 mV under VA for over 1 ns at ss_cold
(its gate sees only -Va). On in idle, so its width costs no leakage} 900 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -180 0 0 {name=MPA l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -210 0 0 {name=l45 lab=VA}
C {lab_pin.sym} 920 -180 0 0 {name=l46 lab=GB}
C {lab_pin.sym} 960 -150 0 0 {name=l47 lab=VROW}
C {lab_pin.sym} 960 -180 0 0 {name=l48 lab=VDD}
