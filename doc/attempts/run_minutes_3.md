# run_minutes, attempt 3: one analysis a run

Budget: no run over 20 minutes (R11); the pattern run.

Change: the pattern deck's .control block ends with `quit`. In batch mode
ngspice ran the deck's analysis once more after the .control block, since
the netlist holds a .meas line (the start check's), so each run simulated
the macro twice.

Run: benches/pattern.sp at every corner (`signoff run signoff/korva.toml`).

Result: one run of the macro now takes about half the time it seemed to;
the pattern run at ss_cold still took 22.6 minutes in the CI run of
2026-12-26 with eight runs sharing eight cores (22.3 alone on 2026-12-25),
over 20 (doc/failures.md, entry 14; signoff/pending, run_minutes).
