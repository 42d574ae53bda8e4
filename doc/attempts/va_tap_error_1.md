# va_tap_error, attempt 1: the first Va buffer

Row: va_tap_error (Va minus its tap at idle, codes 0 and 15, 1.08 V, every
corner; limit 3 mV; R7).

Circuit: the five-transistor NMOS-input OTA of xschem/va_ota.sch with a PMOS
mirror of 80/1 um and an NMOS input pair of 10/1 um.

Run: benches/va_settle.sp on the schematic (`signoff sim signoff/korva.toml
va_settle --at vdd=1.08`), first issue of the project.

Result: -23 mV at fs_hot, code 15. Cause: low gain (the kit's NMOS is
DIBL-limited) and the output PMOS near triode with 0.18 V across it at
Va = 0.90 V, VDD = 1.08 V (doc/failures.md, entry 6).
