v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {va_string: the Va reference string and its 16-to-1 tap select. 120 equal rppd units on VREF (1.2 V), 10 mV a unit:
75 below tap t[0] (0.75 V), one between neighbouring taps up to t[15] (0.90 V), 30 above. TAP = t[code],
code = 8 TRIM3 + 4 TRIM2 + 2 TRIM1 + TRIM0: TAP = 0.75 V + 10 mV x code. A binary tree of transmission gates
picks the tap, TRIM0 at the taps and TRIM3 at TAP; the tree's own inverters make the complements tb[k].
TAP drives only the OTA's gate, so no DC current leaves the string. Hand-written.} -900 -1060 0 0 0.3 0.3 {}
C {ipin.sym} -860 -800 0 0 {name=p1 lab=VREF}
C {ipin.sym} -860 -760 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} -860 -720 0 0 {name=p3 lab=TRIM1}
C {ipin.sym} -860 -680 0 0 {name=p4 lab=TRIM2}
C {ipin.sym} -860 -640 0 0 {name=p5 lab=TRIM3}
C {opin.sym} -860 -600 0 0 {name=p6 lab=TAP}
C {iopin.sym} -860 -560 0 0 {name=p7 lab=VDD}
C {iopin.sym} -860 -520 0 0 {name=p8 lab=VSS}

T {The string. Unit: rppd 0.5/19.4 um, 10.0 kOhm at tt (260 Ohm/sq and 2 x 70 Ohm of heads),
so 1.2 MOhm and 1.0 uA from VREF. Every unit equal, so each tap is a ratio of unit counts
and the corners of the sheet resistance cancel. Mismatch of a unit's rppd (kit: 1.5% rsh, 10 nm in
w and l) gives a tap error sigma of about 1.2 x sigma_unit x sqrt(na / (120 nb)) for na units
above and nb below: under 1 mV at t[0] and t[15]; 30 fixed seeds at tt gave 0.37 mV
(t[0]) and 0.24 mV (t[15]) (limit 2 mV).} -860 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -200 0 0 {name=Ra[29:0] w=0.5e-6 l=19.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -230 0 0 {name=l1 lab=VREF,sa[28:0]}
C {lab_pin.sym} -700 -170 0 0 {name=l2 lab=sa[28:0],t[15]}
T {Ra: 30 units, VREF to t[15]} -680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -50 0 0 {name=Rt[14:0] w=0.5e-6 l=19.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -80 0 0 {name=l3 lab=t[15:1]}
C {lab_pin.sym} -700 -20 0 0 {name=l4 lab=t[14:0]}
T {Rt: 15 units, one between neighbouring taps} -680 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 100 0 0 {name=Rb[74:0] w=0.5e-6 l=19.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 70 0 0 {name=l5 lab=t[0],sb[73:0]}
C {lab_pin.sym} -700 130 0 0 {name=l6 lab=sb[73:0],VSS}
T {Rb: 75 units, t[0] to VSS} -680 40 0 0 0.2 0.2 {}

T {The tree. Pass devices 0.3/0.13 um, NMOS and PMOS in each gate: they carry no DC current,
only the OTA gate's charge (about 0.6 pF) when the code changes, so the smallest width serves;
at 0.75 to 0.90 V the PMOS (Vsg 0.75 to 0.90 V) does most of the passing. Four levels
of about 10 kOhm stay small beside the string's own 0.2 to 0.3 MOhm at the taps. Leakage of
the off gates at ff_hot is nanoamperes against the string's 1 uA.} -300 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=N1o[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l7 lab=t[15],t[13],t[11],t[9],t[7],t[5],t[3],t[1]}
C {lab_pin.sym} -220 -200 0 0 {name=l8 lab=TRIM0}
C {lab_pin.sym} -180 -170 0 0 {name=l9 lab=m1[7:0]}
C {lab_pin.sym} -180 -200 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -200 0 0 {name=P1o[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -230 0 0 {name=l11 lab=t[15],t[13],t[11],t[9],t[7],t[5],t[3],t[1]}
C {lab_pin.sym} -70 -200 0 0 {name=l12 lab=tb[0]}
C {lab_pin.sym} -30 -170 0 0 {name=l13 lab=m1[7:0]}
C {lab_pin.sym} -30 -200 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=N1e[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l15 lab=t[14],t[12],t[10],t[8],t[6],t[4],t[2],t[0]}
C {lab_pin.sym} 80 -200 0 0 {name=l16 lab=tb[0]}
C {lab_pin.sym} 120 -170 0 0 {name=l17 lab=m1[7:0]}
C {lab_pin.sym} 120 -200 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=P1e[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l19 lab=t[14],t[12],t[10],t[8],t[6],t[4],t[2],t[0]}
C {lab_pin.sym} 230 -200 0 0 {name=l20 lab=TRIM0}
C {lab_pin.sym} 270 -170 0 0 {name=l21 lab=m1[7:0]}
C {lab_pin.sym} 270 -200 0 0 {name=l22 lab=VDD}
T {level 1 (TRIM0): m1[k] = t[2k + TRIM0]} 320 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 -50 0 0 {name=N2o[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -80 0 0 {name=l23 lab=m1[7],m1[5],m1[3],m1[1]}
C {lab_pin.sym} -220 -50 0 0 {name=l24 lab=TRIM1}
C {lab_pin.sym} -180 -20 0 0 {name=l25 lab=m2[3:0]}
C {lab_pin.sym} -180 -50 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -50 0 0 {name=P2o[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -80 0 0 {name=l27 lab=m1[7],m1[5],m1[3],m1[1]}
C {lab_pin.sym} -70 -50 0 0 {name=l28 lab=tb[1]}
C {lab_pin.sym} -30 -20 0 0 {name=l29 lab=m2[3:0]}
C {lab_pin.sym} -30 -50 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=N2e[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l31 lab=m1[6],m1[4],m1[2],m1[0]}
C {lab_pin.sym} 80 -50 0 0 {name=l32 lab=tb[1]}
C {lab_pin.sym} 120 -20 0 0 {name=l33 lab=m2[3:0]}
C {lab_pin.sym} 120 -50 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -50 0 0 {name=P2e[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -80 0 0 {name=l35 lab=m1[6],m1[4],m1[2],m1[0]}
C {lab_pin.sym} 230 -50 0 0 {name=l36 lab=TRIM1}
C {lab_pin.sym} 270 -20 0 0 {name=l37 lab=m2[3:0]}
C {lab_pin.sym} 270 -50 0 0 {name=l38 lab=VDD}
T {level 2 (TRIM1): m2[k] = m1[2k + TRIM1]} 320 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=N3o[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l39 lab=m2[3],m2[1]}
C {lab_pin.sym} -220 100 0 0 {name=l40 lab=TRIM2}
C {lab_pin.sym} -180 130 0 0 {name=l41 lab=m3[1:0]}
C {lab_pin.sym} -180 100 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 100 0 0 {name=P3o[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 70 0 0 {name=l43 lab=m2[3],m2[1]}
C {lab_pin.sym} -70 100 0 0 {name=l44 lab=tb[2]}
C {lab_pin.sym} -30 130 0 0 {name=l45 lab=m3[1:0]}
C {lab_pin.sym} -30 100 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=N3e[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l47 lab=m2[2],m2[0]}
C {lab_pin.sym} 80 100 0 0 {name=l48 lab=tb[2]}
C {lab_pin.sym} 120 130 0 0 {name=l49 lab=m3[1:0]}
C {lab_pin.sym} 120 100 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 100 0 0 {name=P3e[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l51 lab=m2[2],m2[0]}
C {lab_pin.sym} 230 100 0 0 {name=l52 lab=TRIM2}
C {lab_pin.sym} 270 130 0 0 {name=l53 lab=m3[1:0]}
C {lab_pin.sym} 270 100 0 0 {name=l54 lab=VDD}
T {level 3 (TRIM2): m3[k] = m2[2k + TRIM2]} 320 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=N4o l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 220 0 0 {name=l55 lab=m3[1]}
C {lab_pin.sym} -220 250 0 0 {name=l56 lab=TRIM3}
C {lab_pin.sym} -180 280 0 0 {name=l57 lab=TAP}
C {lab_pin.sym} -180 250 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 250 0 0 {name=P4o l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 220 0 0 {name=l59 lab=m3[1]}
C {lab_pin.sym} -70 250 0 0 {name=l60 lab=tb[3]}
C {lab_pin.sym} -30 280 0 0 {name=l61 lab=TAP}
C {lab_pin.sym} -30 250 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=N4e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l63 lab=m3[0]}
C {lab_pin.sym} 80 250 0 0 {name=l64 lab=tb[3]}
C {lab_pin.sym} 120 280 0 0 {name=l65 lab=TAP}
C {lab_pin.sym} 120 250 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 250 0 0 {name=P4e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l67 lab=m3[0]}
C {lab_pin.sym} 230 250 0 0 {name=l68 lab=TRIM3}
C {lab_pin.sym} 270 280 0 0 {name=l69 lab=TAP}
C {lab_pin.sym} 270 250 0 0 {name=l70 lab=VDD}
T {level 4 (TRIM3): TAP = m3[TRIM3]} 320 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 450 0 0 {name=Ni[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 420 0 0 {name=l71 lab=tb[3:0]}
C {lab_pin.sym} -220 450 0 0 {name=l72 lab=TRIM3,TRIM2,TRIM1,TRIM0}
C {lab_pin.sym} -180 480 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} -180 450 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 450 0 0 {name=Pi[3:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 420 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} -70 450 0 0 {name=l76 lab=TRIM3,TRIM2,TRIM1,TRIM0}
C {lab_pin.sym} -30 480 0 0 {name=l77 lab=tb[3:0]}
C {lab_pin.sym} -30 450 0 0 {name=l78 lab=VDD}
T {Ni, Pi: the complements tb[k] of TRIM[k], 0.3/0.13 and 0.45/0.13 um inverters. Each drives
at most 16 pass gates (about 10 fF); TRIM is static, so their speed only sets how fast a
new code reaches the tree.} 20 400 0 0 0.2 0.2 {}
