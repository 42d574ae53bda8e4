# run_minutes, attempt 5: the trapezoidal rule

Budget: no run over 20 minutes (R11); the pattern run.

Change tried: the pattern deck integrates by the trapezoidal rule
(`.options method=trap`) in place of the configurations' Gear rule, at the
same reltol of 1e-3.

Runs: the deck of `signoff sim signoff/korva.toml pattern --corner
ss_cold`, cut to its first 100 ns, with `rusage all`, two at a time on an
otherwise idle machine (2026-12-26); as the reference, the same deck at
reltol 1e-4 by each rule (the two agree within 3 ps on the wordline edges,
8 ps on READY's and 6.8 mV on every row supply). Edge: the 0.54 V crossing of WL0, WL1 and
READY; row supply: the largest difference on any of the 16 row supplies.

| deck | time points | Newton iterations | transient (s) | edges off the reference | row supplies off it |
|---|---:|---:|---:|---:|---:|
| Gear, reltol 1e-3 (as built) | 1300 | 6182 | 147.5 | 12.7 ps | 13.7 mV |
| trapezoidal, reltol 1e-3 | 993 | 5461 | 128.4 | 169 ps | 45.6 mV |
| Gear, reltol 1e-4 (reference) | 3339 | 13121 | 324.6 | - | - |
| trapezoidal, reltol 1e-4 | 2359 | 9685 | 235.0 | 8.2 ps | 6.8 mV |

Result: not kept. The trapezoidal rule saves 13 % of the run, enough to
bring the pattern run at ss_cold under 20 minutes, but at reltol 1e-3 it
moves the wordline and READY edges by 150 to 170 ps and a write row's
supply by up to 46 mV against the reference, beside the 20 mV that
pattern_row_supply judges; the Gear rule at the same tolerance stays
within 13 ps and 14 mV. The deck keeps the configurations' Gear rule.
