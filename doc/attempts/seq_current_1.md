# seq_current, attempt 1: smaller output drivers

Budget: the sequencer's own supply current, supply.seq_idd_ua, about 90 uA
at tt (the plan's Budgets, R5); 116.0 uA in the CI run of 2026-12-26
(signoff/pending, seq_current).

Where the 116 uA goes: the supply deck of `signoff sim signoff/korva.toml
supply --corner tt`, rerun by hand (a copy of the run's deck, not
committed) with each of korva_seq's 59 cells on a 0 V source of its own
from the sequencer's VDD; mean over the bench's window (accesses 2 to 9),
schematic (kit cells). The cells add up to 115.85 uA; the same bench on
the unchanged design, run here first through signoff, printed 115.95 uA:

| cells | count | uA |
|---|---|---|
| free-running flops (ph, busy, five controls) | 8 | 44.49 |
| DIN register (all 16 bits change at each write of the bench) | 16 | 18.33 |
| output drivers (buf_4 x4, buf_8) | 5 | 16.83 |
| phase logic | 19 | 12.61 |
| clock gates (u_cg_acc 5.67, u_cg_din 3.14) | 2 | 8.81 |
| ADDR and WE flops | 5 | 8.34 |
| delay cells | 3 | 3.93 |
| clock inverter of the falling-edge flops | 1 | 2.51 |

The busy flop, whose Q stays high through the window, draws 3.56 uA: the
clock alone into one dfrbpq_1 at 200 MHz. The phase flop ph[0] draws
8.82 uA (its Q toggles at every edge into eight gate inputs).

Circuit: the drivers of PRE_N, BOOST_EN, WL_EN and WR_EN from buf_4 to
buf_2, SAE's from buf_8 to buf_4 (rtl/korva_seq.sv, flow/sta.tcl's list of
kept cells). Liberty (typical) gives buf_2 about 10 fJ of internal energy an
edge against buf_4's 19, buf_4 about 20 against buf_8's 40.

Runs (schematic, kit cells):
- `signoff sim signoff/korva.toml supply --corner tt`: seq_idd_ua 113.41 uA,
  idd_ua 236.44 uA, core_idd_ua 121.19 uA.
- `signoff sim signoff/korva.toml seq_phases --corner ff_hot`: phase_errors
  0 of 53 checks; pair_margin_ns 0.224 (SAE falling before PRE_N falls; it
  was 0.243 with the old drivers, as signoff/korva.toml records);
  ctl_edge_ns 0.207 (WR_EN rising, the slowest 10-90% edge of the five
  controls); boost_glitch_v 0.34 mV.
- Not run on this attempt alone: the logic rows, make test and pattern;
  they ran on attempts 2 and 3, which keep these drivers.

Result: 113.41 uA, 2.5 uA less; kept. The drivers' internal energy is a
small part of their 16.8 uA: most is the charge of the core's loads.
