# va_tap_error, attempt 4: the built buffer

Row: va_tap_error (limit 3 mV; R7).

Circuit (built, xschem/va_ota.sch): NMOS pair 120/2.5 um in weak inversion
for the gm that va_busy_drop needs (R1), PMOS mirror 400/1.5 um, 100 tail
units of 2/4 um. Mirrors of 640/0.5 and 320/1.5 um were tried beside it:
640/0.5 gave -6.8 mV at fs_hot but +15.7 mV at ff_hot, 1.32 V, where
va_startup then missed its 10 mV; 320/1.5 gave -14.3 and +9.0 mV.

Run: benches/va_settle.sp on the schematic at 1.08 V, every corner (the CI
run of `signoff run signoff/korva.toml`).

Result: -14.4 mV at fs_hot, code 15; 6.5 to 14.4 mV over the five corners.
The specification fixes a five-transistor NMOS-input OTA (no cascode, no
second stage), which leaves no further gain to buy within it without losing
va_busy_drop or va_startup (doc/failures.md, entries 6 and 10).
