# ota_area, attempt 2: shorter tail units

Budget: the Va buffer's area (architecture, Budgets: Area, about 400 um2);
3,675 um2 of gate and resistor before (sum of W x L in xschem/va_ota.sch).
Rows kept: as in attempt 1.

Circuit: the reference unchanged (Rb 22 rppd units, 0.82 uA at tt, at most
1 uA, R8); Mr and the tail units from 2/4 to 1.5/3 um (the same W/L, so the
same current density), the tail from 100 to 98 units. The tail's gate area
is about 98 times Mr's at any length, so the unit's length is what shrinks
it: 441 + 4.5 um2 against 808. Sum of W x L: 3,313 um2 (pair 600, mirror
1,200, tail and Mr 446, Rb 1,067). Screened first on an operating point of
va_gen alone (1/2 um units: Va - tap within 0.03 mV of before but worse at
ff_hot and fs_hot with 100 units; 98 units of 1.5/3 um: at or below before at
every corner; Mr's mismatch at 1/2 um, 2.8 mV, would move the tail about
11% a sigma at -40 C, against 7% at 1.5/3 um).

Runs (`signoff sim signoff/korva.toml BENCH --corner C`, the OTA from its
schematic, the array extracted; va_settle with `--at vdd=1.08`); the tail
from an operating point of va_gen alone (schematic, code 0):

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| tail, uA (operating point, code 0) | 85.3 (87.6) | 69.2 (71.8) | 103.7 (105.8) | 78.5 (81.1) | 91.9 (94.0) |
| va_tap_error at 1.08 V, mV | 8.67 (8.75) | 10.01 (10.09) | 6.30 (6.37) | 7.48 (7.54) | 14.26 (14.43) |
| va_settle_up / down at 1.08 V, ns | 348 / 424 | 378 / 474 | 325 / 391 | 323 / 398 | 458 / 510 (466 / 518) |
| va_busy_drop (dip), mV | 33.3 (33.1), dip 19.1 | not run | 36.6 (36.5), dip 19.9 (19.9) | not run | 34.1 (33.7), dip 17.5 |
| va_phase_margin, deg; op rows | not run | not run | 78.2 (77.8); 0 cells, 0.0004 mV, 0.0004 % | not run | not run |
| va_startup, us; end error, mV | not run | 2.004 (2.279); -6.91 | 1.382 (1.445); 8.54 (8.50) | not run | not run |

In brackets: before the change (va_tap_error, va_busy_drop, phase margin,
settling and va_startup at ss_cold from the CI run of 2026-12-26 in the
datasheet; va_startup at ff_hot and va_settle at fs_hot rerun in this clone
before the change). va_loop at ff_hot: tail 104.1 uA at code 0.

Not run: va_busy at ss_cold and sf_cold (29.0 and 30.5 mV before, the most
margin), va_loop and va_startup at tt, sf_cold and fs_hot, va_settle at the
nominal supply of tt and ff_hot, supply (the tail draws 2% less, so the
supply row's 238.9 uA can only fall).

Result: kept. Every row run stays met, Va - tap is at or below its former
figure at every corner, the tail stays above 55 uA (69.2 uA at ss_cold).
va_busy_drop rises 0.1 to 0.4 mV with the 2% smaller tail. The buffer's
sum of W x L falls from 3,675 to 3,313 um2 (`make area`: MOS 2,352 um2,
macro 18,445 um2 against 18,807).
