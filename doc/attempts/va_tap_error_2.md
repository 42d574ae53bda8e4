# va_tap_error, attempt 2: a longer, wider mirror and a longer pair

Row: va_tap_error (limit 3 mV; R7).

Circuit: the same five-transistor OTA with the PMOS mirror at 160/2 um and
the NMOS input pair at 20/4 um (more output resistance on both sides).

Run: benches/va_settle.sp on the schematic at 1.08 V, every corner.

Result: -12.6 mV at ss_cold, code 15 (doc/failures.md, entry 6).
