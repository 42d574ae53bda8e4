# ota_area, attempt 1: a 3 uA bias reference

Budget: the Va buffer's area, about 400 um2 in the plan (architecture,
Budgets: Area); before this attempt 3,675 um2 of gate and resistor (sum of
W x L in xschem/va_ota.sch: pair 600, mirror 1,200, tail 800, Mr 8, Rb 1,067).
Rows it had to keep: va_busy_drop, va_phase_margin, va_loop_op_*,
va_settle_up/down, va_startup, supply_current, the tail at or above 55 uA at
every corner (R1), and va_tap_error no worse at any corner.

Circuit: Rb cut from 22 to 6 rppd units of 0.5/97 um (0.29 MOhm), Mr 4/2 um,
the tail 28 repeated units of 4/2 um (the same current density as before,
about 1.5 uA a unit of W/L); pair and mirror unchanged. Sum of W x L:
2,323 um2; `make area`: macro 17,455 um2 (MOS 2,138, rppd 1,455).

Runs (`signoff sim signoff/korva.toml BENCH --corner C`, the OTA from its
schematic, the array extracted), and an operating point of va_gen alone
(schematic, VREF through 5 kOhm) for the currents:

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | before |
|---|---|---|---|---|---|---|
| reference current, uA (operating point) | 2.98 | 2.55 | 3.50 | 2.85 | 3.12 | 0.82 to 0.96 |
| tail, lowest of codes 0 and 15, uA (operating point) | 89.9 | 72.5 | 109.8 | 82.3 | 97.6 | 71.8 to 105.6 |
| va_tap_error at 1.08 V, mV (va_settle) | 8.30 | 9.79 | 5.75 | 7.26 | 13.02 | 8.75, 10.09, 6.37, 7.54, 14.43 |
| va_settle_up / down, ns (va_settle) | 337 / 421 | 381 / 485 | 294 / 362 | 324 / 404 | 446 / 505 | up to 466 / 518 |
| va_busy_drop (dip), mV (va_busy) | not finished | not run | 33.3 (19.8) | not run | 30.8 (17.6) | 36.5 (19.9) ff_hot, 33.7 fs_hot |
| va_phase_margin, deg (va_loop) | not run | not run | 79.2 | not run | not run | 77.8 ff_hot |
| va_startup, us; end error, mV (va_startup) | not run | 1.976; -6.74 | 1.257; 8.70 | not run | not run | 2.279 ss_cold; 1.445, 8.50 ff_hot |

va_loop at ff_hot also met its operating-point rows (0 cells off, 0.0005 mV,
0.00009 %; tail 110.4 uA at code 0). The run of va_busy at tt was stopped
before it ended; supply was not run.

Result: not kept. The reference draws 2.55 to 3.50 uA from VREF, and the
specification's VREF pin feeds a bias reference of at most 1 uA (R8): the
reference may not be raised to shrink Rb. The same extra 2.2 uA through
VREF's 5 kOhm source lowers VREF by about 11 mV and every tap by about 6 mV,
which is most of the smaller tap errors above (Va - d1 shrinks), not a gain
of the OTA. With the reference held at or below 1 uA at ff_hot (res bcs,
lowest Vgs), Rb keeps its 22 units (about 1.1 MOhm, 1,067 um2), and the
tail's gate area stays about 100 times Mr's, so what is left to shrink is
the unit's length (attempt 2).
