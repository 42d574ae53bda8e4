# ota_area, attempt 3: a shorter mirror

Budget: the Va buffer's area (architecture, Budgets: Area, about 400 um2);
3,313 um2 of gate and resistor after attempt 2. Rows kept: as in attempt 1.

Circuit: M3 and M4 from 400/1.5 to 400/1.2 um (40 fingers of 10 um, W/L 267
to 333), on attempt 2's tail and reference; the pair unchanged. Sum of
W x L: 3,073 um2 (pair 600, mirror 960, tail and Mr 446, Rb 1,067).

Why this size (operating points of va_gen alone, schematic, VREF through
5 kOhm, on attempt 2's tail; Va - tap at 1.08 V, and at ff_hot, 1.32 V,
code 7, the case that va_startup judges): Va - tap moves with the gap
between Va and M1's drain d1 = VDD - Vsg3, negative at fs_hot and ss_cold
(1.08 V), positive at ff_hot (1.32 V). A wider W/L lifts d1 and helps the
first two, hurts the third; a shorter L adds the mirror's own conductance
and scales both. 336/1.2 um (W/L 280), on 100 tail units of 1/2 um, read
-10.23 mV at ss_cold against -10.02 with 400/1.5 on the same tail; 400/1
and 360/1 um on attempt 2's tail read 9.93 and 9.74 mV in the ff_hot case
(the bench reads about 0.46 mV lower: 8.54 against 9.00 for attempt 2), too
near va_startup's 10 mV; 400/1.2 um read 9.52 mV there and -9.86 mV at
ss_cold (-10.01 for attempt 2).

Runs (`signoff sim signoff/korva.toml BENCH --corner C`, the OTA from its
schematic, the array extracted; va_settle with `--at vdd=1.08`):

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| va_tap_error at 1.08 V, mV | 8.23 (8.67) | 9.86 (10.01) | 5.51 (6.30) | 7.35 (7.48) | 12.10 (14.26) |
| va_settle_up / down at 1.08 V, ns | 345 / 423 | 378 / 473 | 320 / 388 | 323 / 398 | 432 / 491 |
| va_busy_drop (dip), mV | not run | not run | 36.6 (36.6), dip 19.8 | not run | 34.5 (34.1), dip 17.6 |
| va_phase_margin, deg; op rows | not run | not run | 79.4 (78.2); 0 cells, 0.0003 mV, 0.0004 % | not run | not run |
| va_startup, us; end error, mV | not run | 1.998 (2.004); -6.76 | 1.375 (1.382); 9.06 (8.54) | not run | not run |

In brackets: attempt 2 (doc/attempts/ota_area_2.md). va_loop at ff_hot: tail
104.1 uA at code 0, as in attempt 2 (the mirror does not set it).

Not run: va_busy at tt, ss_cold and sf_cold, va_loop and va_startup at tt,
sf_cold and fs_hot, va_settle at the nominal supply of tt and ff_hot, supply
(the tail is unchanged).

Result: kept. Every row run stays met; Va - tap falls at every corner
(fs_hot 14.26 to 12.10 mV; va_tap_error stays pending, limit 3 mV). The price
is va_startup's margin at ff_hot: Va ends 9.06 mV above its tap against the
10 mV that the bench allows (8.54 mV before). The buffer's sum of W x L falls
from 3,313 to 3,073 um2 (`make area`: MOS 2,111 um2, macro 18,205 um2).
