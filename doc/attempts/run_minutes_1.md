# run_minutes, attempt 1: the KLU solver

Budget: no run over 20 minutes (R11; architecture, Budgets: CI); the
pattern run, the whole macro on transistors for 650 ns, is the longest.

Change: the corners' headers take `.option klu` in place of ngspice's
default Sparse solver, which spent 4.5 minutes of gmin stepping in the
transient's operating point and a third of each transient iteration
factoring the macro's 14,000-equation matrix.

Run: benches/pattern.sp (`signoff sim signoff/korva.toml pattern --corner
CORNER`), first issue of the project.

Result: the operating point in 46 s, and 100 ns of the macro in 2.6 minutes
instead of 5.2; the pattern run at ss_cold still took 21.2 minutes in the
CI run of 2026-12-25, with eight runs sharing eight cores (doc/failures.md,
entry 11).
