v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {korva-bank sense amplifier. Ports: SAE BL BLB DOUT VDD VSS.
A latch-type amplifier (StrongARM) with the bitlines on the input gates, so no
charge is shared with them; an SR latch of two NOR2 gates, set through an
inverter from each output, holds DOUT while SAE is low. BL above BLB pulls O1
low and sets DOUT = 1 (a cell with Q = 1).
O1 and O2 each drive one inverter: the same load whatever DOUT holds, so the
latch's last state does not bias the next decision.} -40 -720 0 0 0.3 0.3 {}
C {ipin.sym} -300 -560 0 0 {name=p1 lab=SAE}
C {ipin.sym} -300 -530 0 0 {name=p2 lab=BL}
C {ipin.sym} -300 -500 0 0 {name=p3 lab=BLB}
C {opin.sym} -300 -470 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -410 0 0 {name=p6 lab=VSS}
T {tail 1.0/0.13: the clock switch; sets how fast the pair draws X1, X2 down} 100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=MT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 -80 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 220 -50 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -80 0 0 {name=l4 lab=VSS}
T {input pair 2.0/0.25: W L = 0.5 um2 gives a threshold offset
sigma of 4.1 mV um x sqrt(2) / sqrt(0.5 um2) = 8.2 mV (A_VT fitted by the
model); with the latch's share the model puts the input offset sigma at
11.6 mV at fs_hot, the worst corner (budget 12 mV)} 380 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M1 l=0.25u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l5 lab=X1}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 120 -170 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2 l=0.25u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=X2}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=BLB}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=VSS}
T {latch n 3.0/0.25, p 0.50/0.13: regenerate once X1, X2 have
fallen; their mismatch, divided by the pair's gain, is the rest of the
offset. n at 1.0/0.25 gave 13.3 mV at fs_hot in all, 2.0/0.25 12.0 mV;
3.0/0.25 gives 11.6 mV (the model bench)} 380 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -320 0 0 {name=M3 l=0.25u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -350 0 0 {name=l13 lab=O1}
C {lab_pin.sym} 80 -320 0 0 {name=l14 lab=O2}
C {lab_pin.sym} 120 -290 0 0 {name=l15 lab=X1}
C {lab_pin.sym} 120 -320 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=M4 l=0.25u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=l17 lab=O2}
C {lab_pin.sym} 280 -320 0 0 {name=l18 lab=O1}
C {lab_pin.sym} 320 -290 0 0 {name=l19 lab=X2}
C {lab_pin.sym} 320 -320 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -440 0 0 {name=M5 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 80 -440 0 0 {name=l22 lab=O2}
C {lab_pin.sym} 120 -410 0 0 {name=l23 lab=O1}
C {lab_pin.sym} 120 -440 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=M6 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 280 -440 0 0 {name=l26 lab=O1}
C {lab_pin.sym} 320 -410 0 0 {name=l27 lab=O2}
C {lab_pin.sym} 320 -440 0 0 {name=l28 lab=VDD}
T {resets 0.30/0.13: O1, O2, X1, X2 to VDD while SAE is low} 380 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 -560 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 20 -530 0 0 {name=l31 lab=O1}
C {lab_pin.sym} 20 -560 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=M8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -590 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 80 -560 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 120 -530 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 120 -560 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 180 -560 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 220 -530 0 0 {name=l39 lab=X2}
C {lab_pin.sym} 220 -560 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=M10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -590 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 280 -560 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 320 -530 0 0 {name=l43 lab=O2}
C {lab_pin.sym} 320 -560 0 0 {name=l44 lab=VDD}
T {output inverters 0.30 n / 0.30 p: S1 = not O1 (set), S2 = not O2 (reset);
at every decision both start with O high and S low, so O1 and O2 see equal loads} 700 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -640 0 0 {name=MPI1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 680 -640 0 0 {name=l46 lab=O1}
C {lab_pin.sym} 720 -610 0 0 {name=l47 lab=S1}
C {lab_pin.sym} 720 -640 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -540 0 0 {name=MNI1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -570 0 0 {name=l49 lab=S1}
C {lab_pin.sym} 680 -540 0 0 {name=l50 lab=O1}
C {lab_pin.sym} 720 -510 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 720 -540 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -640 0 0 {name=MPI2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -670 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 880 -640 0 0 {name=l54 lab=O2}
C {lab_pin.sym} 920 -610 0 0 {name=l55 lab=S2}
C {lab_pin.sym} 920 -640 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -540 0 0 {name=MNI2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -570 0 0 {name=l57 lab=S2}
C {lab_pin.sym} 880 -540 0 0 {name=l58 lab=O2}
C {lab_pin.sym} 920 -510 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 -540 0 0 {name=l60 lab=VSS}
T {output latch: DOUT = NOR(S2, DOUTB), DOUTB = NOR(S1, DOUT); both S low holds.
n 0.50/0.13, p 1.00/0.13 (two in series): drives DOUT's wire and the next stage} 700 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=MPA1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 680 -380 0 0 {name=l62 lab=S2}
C {lab_pin.sym} 720 -350 0 0 {name=l63 lab=NA}
C {lab_pin.sym} 720 -380 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -280 0 0 {name=MPA2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -310 0 0 {name=l65 lab=NA}
C {lab_pin.sym} 680 -280 0 0 {name=l66 lab=DOUTB}
C {lab_pin.sym} 720 -250 0 0 {name=l67 lab=DOUT}
C {lab_pin.sym} 720 -280 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MNA1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 0 {name=l69 lab=DOUT}
C {lab_pin.sym} 680 -180 0 0 {name=l70 lab=S2}
C {lab_pin.sym} 720 -150 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 720 -180 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MNA2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l73 lab=DOUT}
C {lab_pin.sym} 780 -180 0 0 {name=l74 lab=DOUTB}
C {lab_pin.sym} 820 -150 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 -180 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=MPB1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 980 -380 0 0 {name=l78 lab=S1}
C {lab_pin.sym} 1020 -350 0 0 {name=l79 lab=NB}
C {lab_pin.sym} 1020 -380 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -280 0 0 {name=MPB2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 0 {name=l81 lab=NB}
C {lab_pin.sym} 980 -280 0 0 {name=l82 lab=DOUT}
C {lab_pin.sym} 1020 -250 0 0 {name=l83 lab=DOUTB}
C {lab_pin.sym} 1020 -280 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 0 {name=MNB1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 0 {name=l85 lab=DOUTB}
C {lab_pin.sym} 980 -180 0 0 {name=l86 lab=S1}
C {lab_pin.sym} 1020 -150 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 -180 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=MNB2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 0 {name=l89 lab=DOUTB}
C {lab_pin.sym} 1080 -180 0 0 {name=l90 lab=DOUT}
C {lab_pin.sym} 1120 -150 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1120 -180 0 0 {name=l92 lab=VSS}
