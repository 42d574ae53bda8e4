v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {va_ota: the Va buffer's five-transistor OTA. NMOS input pair M1 (INP) and M2 (INN), PMOS mirror M3 (diode, on M1's side) and M4 (output),
NMOS tail Mt. In va_gen it runs in unity feedback (INN = OUT = VA) on the cap_cmim reservoir, which sets its one dominant pole.
The tail is mirrored from a reference current that rppd Rb sets from VREF into the diode Mr: VREF feeds only the string and this
reference (0.82 uA at tt, at most 0.96 uA at any corner); nothing biases itself, so there is no start-up state to leave.
Hand-written.} -640 -760 0 0 0.3 0.3 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -420 0 0 {name=p3 lab=OUT}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=VREF}
C {iopin.sym} -600 -340 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=1u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=d1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M4 l=1u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=d1}
C {lab_pin.sym} 320 -370 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=VDD}
T {M3, M4: 320/1 um (32 fingers). Wide, so that they run in weak inversion (W/L 320): M3's
source-gate drop stays near 0.36 V (tt) and 0.44 V (ss_cold) at 30 to 35 uA, which sets M1's
drain, and M4's saturation voltage is about 4 U_T, 0.1 V, inside the 0.18 V left above
Va = 0.90 V at VDD = 1.08 V (R7). W/L sets Va - tap at the top code (code 15, ss_cold, 1.08 V, on an
ideal 60 uA tail): W/L 40 gave -19 mV, 80 gave -12.6 mV, 320 at L = 1 um -10.5 mV; 320 at
L = 2 um gave -9.1 mV for four times the gate area. Mismatch: 2.2 mV um / sqrt(320 um2) = 0.12 mV each.} 400 -480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=d1}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=VSS}
T {M1, M2: 20/4 um (2 fingers), W/L 5: moderate inversion at 35 uA, so Vgs (0.41 V tt) keeps the
tail node at 0.30 V or more at code 0 (ss_cold), where Mt must stay saturated. L = 4 um for the
kit's NMOS output conductance (DIBL), which with M4's sets the gain and so Va - tap; 8 um gained
under 1 mV and would quadruple the gate load on the string's tap. Offset: 3.9 mV um /
sqrt(80 um2) = 0.44 mV each, 0.62 mV for the pair; with the mirror and the tail, 30 fixed
seeds at tt gave a sigma of 1.0 mV for Va - tap at codes 0 and 15 (limit 3 mV). M1's gate (INP) loads the
string's tap with about 0.6 pF.} 400 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mt[81:0] l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VSS}
T {Mt: the tail, 82 repeated units of 2/4 um, each a copy of Mr. Simulated (va_loop, code 0,
schematic): 68.5 uA at tt (71.9 at code 15), 56.3 at ss_cold, 63.7 at sf_cold, 73.4 at fs_hot,
82.9 at ff_hot; the tail must stay at or above 55 uA at every corner, 4x the busy load (R1).
ss_cold sets the count: rppd's wcs (+10%) and the colder, slower Vgs lower the reference there
to 0.71 uA. L = 4 um keeps the mirror ratio within 6% as the tail node moves from 0.30 to
0.45 V over the codes. 82 x 8 um2 of gate on nb with Rb's 1.1 MOhm settle the tail in about
1 us after VREF arrives.} 400 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mr l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=Rb[21:0] w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l25 lab=VREF,rb[20:0]}
C {lab_pin.sym} -200 30 0 0 {name=l26 lab=rb[20:0],nb}
T {Mr: the reference diode, 2/4 um, weak inversion at 0.82 uA (Vgs 0.30 V tt): a low Vgs
keeps the reference current (VREF - Vgs) / Rb steady against the threshold's corners;
8 um2 keeps its own mismatch near 4% of the tail. Rb: 22 repeated rppd units of
0.5/97 um (about 50 kOhm each, 1.1 MOhm): 0.82 uA at tt, 0.96 uA at ff_hot (res bcs,
lowest Vgs), 0.71 uA at ss_cold (res wcs). Tail and reference together draw about 69 uA
at tt, above the budget's 62 uA: with rppd's +-10% corners, a 55 uA floor at ss_cold
cannot come with less.} -640 80 0 0 0.2 0.2 {}
