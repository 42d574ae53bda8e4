v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {korva-bank 6T bitcell. Ports: BL BLB WL VROW VDD VSS Q QB.
VROW is the row's cell supply (VDD while the row reads, Va otherwise);
VDD only biases the PMOS n-well. Q is on the BL side: Q = 1 reads as BLB low.} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VROW}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=Q}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=VROW}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=VDD}
T {pull-up 0.15/0.13: the weakest device, minimum width; it only holds
the 1 node against leakage. A weak pull-up keeps the write easy.
All lengths minimum: in this kit a longer lv NMOS leaks more at 105 C, not less.} 160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MPD1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 80 -60 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 120 -30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -60 0 0 {name=l8 lab=VSS}
T {pull-down 0.45/0.13: beta ratio 1.5 against the access device
holds the 0 node low in a read (read SNM); its area, 0.059 um2, keeps its
threshold sigma at 3.9 mV um / sqrt(0.059 um2) = 16 mV (lobe balance, R10).} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MPG1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 80 80 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 120 110 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 120 80 0 0 {name=l12 lab=VSS}
T {access 0.30/0.13: weaker than the pull-down for read SNM, yet it
discharges the 15 fF bitline within P2; with the row on Va and the wordline
at VDD it overpowers the pull-up, so the cell writes easily.} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l13 lab=VROW}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 520 -170 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 520 -200 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MPD2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 480 -60 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 520 -30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 520 -60 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=MPG2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 50 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 480 80 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 520 110 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 520 80 0 0 {name=l24 lab=VSS}
T {QB side: the mirror of the Q side, same sizes.} 560 -240 0 0 0.2 0.2 {}
