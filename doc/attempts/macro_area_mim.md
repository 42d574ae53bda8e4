# macro_area, the reservoir: 15 tiles

Budget: the macro's estimated area, 15,000 um2 in the plan (R9; architecture,
Budgets: Area); 18,205 um2 after ota_area attempts 2 and 3 (`make area`), of
which the MIM reservoir is 9,604 um2 (16 tiles of 24.5 x 24.5 um, 14.4 pF).
Rows it had to keep, with a margin taken as 2 mV or more: va_busy_drop at
every corner (limit 40 mV), and the reservoir's sawtooth at ff_hot with cap
bcs (va_busy's dip_mv, held to 25 mV by R9). Also run: va_phase_margin and
va_loop_op_* at ff_hot (the smaller capacitor moves the dominant pole up),
va_settle at fs_hot.

Circuit: xschem/va_res.sch with 15 repeated tiles in place of 16: 13.5 pF
at cap typ, 12.2 pF at cap bcs, at or above C >= Q / (0.9 x 25 mV) = 12 pF
with Q about 270 fC (R9). 14 tiles (12.6 pF, 11.3 pF at bcs) fall below the
plan's 13 to 15 pF and were not run: scaled from the runs below (the dip as
1 / C, the busy drop by the 0.9 mV that one tile added here) the busy drop
at ff_hot would be near 39 mV, inside 40 but without the margin.

Runs (`signoff sim signoff/korva.toml BENCH --corner C`, the OTA and the
reservoir from their schematics, the array extracted), on the buffer of
ota_area attempt 3:

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| va_busy_drop, mV | 34.1 (33.3) | 30.2 (29.0) | 37.5 (36.6) | 31.5 (30.5) | 35.1 (34.5) |
| dip_mv, mV | 19.9 (19.1) | 18.0 | 21.0 (19.8) | 19.6 | 18.6 (17.6) |
| va_phase_margin, deg; op rows | not run | not run | 79.6 (79.4); 0 cells, 0.0003 mV, 0.0004 % | not run | not run |
| va_tap_error at 1.08 V, mV; va_settle_up / down, ns | not run | not run | not run | not run | 12.10 (12.10); 433 / 492 (432 / 491) |

In brackets: 16 tiles (ota_area attempt 3 at ff_hot and fs_hot, attempt 2
at tt, the buffer before ota_area at ss_cold and sf_cold, CI run of
2026-12-26). The busy drop is printed for codes 0 and 15, the larger; code 15
sets it at every corner run.

The design as committed (this reservoir on attempt 3's buffer), also run:
supply at tt 236.7 uA (238.9 before ota_area; VREF 1.84 uA of it);
va_startup ready in 2.003 us at ss_cold (Va - tap -6.76 mV at the end) and
1.378 us at ff_hot (+9.06 mV); va_loop at ss_cold: phase margin 81.8 deg,
operating-point rows 0 cells, 0.0003 mV, 0.00004 %, tail 69.2 uA at code 0
(at or above 55 uA, R1).

Not run on 15 tiles: va_settle at tt, ss_cold, ff_hot and sf_cold (the
reservoir does not set Va - tap; settling is set by the tap's node, see
xschem/va_ota.sch, M1), va_loop at tt, sf_cold and fs_hot, va_startup at
tt, sf_cold and fs_hot.

Result: kept. The busy drop stays at or under 37.5 mV at every corner
(2.5 mV under its 40), the sawtooth at ff_hot is 21.0 mV (4.0 mV under
R9's 25), and the phase margin at ff_hot reads 79.6 deg with the unity-gain
frequency at 4.08 MHz (3.88 MHz with 16 tiles). The MIM falls from 9,604 to 9,004 um2 and
the macro's estimate side by side from 18,205 to 17,604 um2 (`make area`, the
OTA of attempt 3 included), over the plan's 15,000 um2; with the MIM over
every block but the sequencer, as the plan places it, the estimate is
10,704 um2 (layout/area.py's floor plan, the sequencer's cells as of the
Gray-code counter; README, Area).
