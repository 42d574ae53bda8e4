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

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=1.2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=d1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M4 l=1.2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=d1}
C {lab_pin.sym} 320 -370 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=VDD}
T {M3, M4: 400/1.2 um (40 fingers of 10 um), W/L 333, weak inversion. M3's source-gate drop sets
M1's drain, d1 = VDD - Vsg3, and two corners pull it opposite ways. At fs_hot, code 15, 1.08 V the
pair below leaves the tail node at 0.62 V, and M1 needs d1 above it to stay saturated: the gap
Va - d1 that M1 sees and M2 does not pulls Va below its tap there (R7). At ff_hot, 1.32 V, the gap
d1 - Va (0.2 to 0.3 V) lifts Va above its tap through the output conductances, and va_startup
must find Va within 10 mV of the tap there. A wider W/L raises d1 and a shorter L adds M3's and
M4's own conductance, so the length and width go together. Tried (schematic): 640/0.5 gave
-6.8 mV at fs_hot but +15.7 mV at ff_hot (160/1 pair; va_startup missed), 320/1.5 -14.3 and
+9.0 mV (100/2.5 pair), 400/1.5 -14.3 and +8.5 mV (va_startup, code 7); here 400/1.2, 960 um2
against 1,200: -12.1 mV at fs_hot, +9.1 mV at ff_hot (doc/attempts/ota_area_3.md). On operating
points of va_gen alone, 336/1.2 (W/L 280) left ss_cold worse than before, and 400/1 and 360/1
read 9.9 and 9.7 mV in va_startup's ff_hot case (the bench about 0.5 mV lower), too near 10 mV.
M4's saturation voltage, about 4 U_T, fits the 0.18 V left above Va = 0.90 V at VDD = 1.08 V.
Mismatch: 2.2 mV um / sqrt(480 um2) = 0.10 mV each.} 400 -480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=2.5u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=d1}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2 l=2.5u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=VSS}
T {M1, M2: 120/2.5 um (12 fingers of 10 um), W/L 48: weak to moderate inversion at 44 uA each;
gm 0.83 mS at tt, against 0.32 mS for the former 20/4 um in strong inversion, whose sag under
50 MHz traffic (va_busy at tt: 46.1 mV at code 0, 56.6 mV at code 15) broke the 40 mV busy
allowance (R1): the ~10 to 12 uA mean bitline recharge costs its input error over gm.
Two rows set the pair together. va_busy_drop wants gm; va_startup at ff_hot (1.32 V, 105 C)
wants a low output conductance, and in weak inversion the kit's NMOS output conductance is a
fixed fraction of gm (DIBL: gds/gm of M2 is 0.042 at ff, 105 C, L = 2.5 um, in an
operating point of va_gen alone; it grows as L shrinks). Attempts
(schematic): 160/1 with a 640/0.5 mirror sagged 28.0 mV at most but left Va 15.7 mV above its
tap at ff_hot (va_startup missed); 100/2.5 on 80 tail units held va_startup (9.0 mV) but
sagged 43.9 mV at fs_hot; 120/2.5 on 100 tail units sagged 37.1 mV at most (fs_hot), 32.2 mV
at tt; built, 120/2.5 with the 400/1.2 mirror, 98 tail units of 1.5/3 and 15 reservoir tiles:
37.5 mV at most (ff_hot), 34.1 mV at tt (va_busy, signoff sim, 2026-12-26); see README, Results. M1's gate capacitance on the string's tap is 1.41 pF
(cgg at tt, same operating point; 0.57 pF before), so the tap, through the string's ~0.3 MOhm, sets va_settle. Offset:
3.9 mV um / sqrt(300 um2) = 0.23 mV each; 30 fixed seeds at tt (kit mismatch models, the OTA
with the string and reservoir, an operating point each) gave a sigma of 0.31 mV for Va - tap
at codes 0 and 15 (limit 3 mV).} 400 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mt[97:0] l=3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VSS}
T {Mt: the tail, 98 repeated units of 1.5/3 um, each a copy of Mr. Operating point of va_gen alone
(schematic, VREF through 5 kOhm, code 0): 85.3 uA at tt, 69.2 at ss_cold, 78.5 at sf_cold, 91.9 at
fs_hot, 103.7 at ff_hot (va_loop: 69.2 at ss_cold, 104.1 at ff_hot); code 15 adds 4 to 6%
as the tail node rises.
The tail must stay at or above 55 uA at every corner, 4x the busy load (R1). 98 units buy the
input pair's gm that va_busy_drop needs (see M1, M2), 2 to 3% below the former 100 units of 2/4 um,
which keeps Va - tap at or under its former figure at every corner (doc/attempts/ota_area_2.md).
At Mr's current density the tail's gate area is about 98 times Mr's, so the unit's length sets it:
L = 3 um, 441 um2 against 800 at 2/4 um. Mr's own mismatch, 3.9 mV um / sqrt(4.5 um2) = 1.8 mV,
moves the tail about 7% (one sigma, weak inversion at -40 C; 5% at 2/4 um). Rb's 1.1 MOhm into
98 x 4.5 um2 of gate: va_startup ready in 2.0 us at most (2.3 us with the former 800 um2).} 400 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mr l=3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=Rb[21:0] w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l25 lab=VREF,rb[20:0]}
C {lab_pin.sym} -200 30 0 0 {name=l26 lab=rb[20:0],nb}
T {Mr: the reference diode, 1.5/3 um, weak inversion at 0.82 uA: a low Vgs keeps the reference
current (VREF - Vgs) / Rb steady against the threshold's corners. Rb: 22 repeated rppd units of
0.5/97 um (about 50 kOhm each, 1.1 MOhm): 0.82 uA at tt, 0.96 uA at ff_hot (res bcs, lowest Vgs),
0.70 uA at ss_cold (res wcs). VREF feeds a bias reference of at most 1 uA (R8), so Rb may not
shrink: 6 units (3.0 uA) cut 776 um2 and were dropped (doc/attempts/ota_area_1.md). Tail and
reference together draw about 86 uA at tt, above the budget's 62 uA: the tail is sized for gm
under traffic (R1), see Mt.} -640 80 0 0 0.2 0.2 {}
