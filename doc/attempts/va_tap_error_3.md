# va_tap_error, attempt 3: a wide, short mirror; the tail from VREF

Row: va_tap_error (limit 3 mV; R7).

Circuit: PMOS mirror 320/1 um (a lower source-gate drop, so the input
device's drain sits higher), NMOS pair 20/4 um: -10.5 mV. The same with the
tail biased from VREF: -10.2 mV (VREF must feed no more than 1 uA, R8, so
the tail went back to VDD).

Run: benches/va_settle.sp on the schematic at 1.08 V, every corner.

Result: -10.2 mV at best, ss_cold, code 15 (doc/failures.md, entry 6).
