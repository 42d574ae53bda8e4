# seq_current, attempt 2: the phase counter in Gray code

Budget: supply.seq_idd_ua, about 90 uA at tt (the plan's Budgets, R5);
113.41 uA after attempt 1 (doc/attempts/seq_current_1.md).

Circuit: attempt 1, and the two phase flops hold the phase in Gray code
(P1 00, P2 01, P3 11, P4 10; 00 when idle) in place of a binary count, with
the next state written from READY: busy <= start || !READY, and the phase
bits <= busy ? {g[0], !g[1]} : 00, which needs no start term because an
access starts only from idle or P4. Over an access the phase flops' outputs
toggle four times in place of six, and each phase decodes from two bits.
The phase wire ph (0..3) that the controls read is the same, so the controls'
lines, the phase table and the planted bugs' patches are unchanged. Yosys
maps it onto 54 cells (59 before): 14 logic cells in place of 19.

Runs (schematic, kit cells):
- `signoff sim signoff/korva.toml supply --corner tt`: seq_idd_ua 103.89 uA,
  idd_ua 226.94 uA, core_idd_ua 121.19 uA.
- `signoff sim signoff/korva.toml seq_phases --corner ff_hot`: phase_errors
  0 of 53 checks; pair_margin_ns 0.224; ctl_edge_ns 0.206;
  boost_glitch_v 0.38 mV.
- `signoff sim signoff/korva.toml seq_phases --corner ss_cold`: phase_errors
  0 of 53 checks; pair_margin_ns 0.318; ctl_edge_ns 0.366 (WR_EN rising,
  whose pairs hold by 1.78 ns or more; the other controls' edges 0.25 ns or
  less); boost_glitch_v 0.30 mV.
- `signoff sim signoff/korva.toml logic_bench`: 0 failures of 59,621 checks
  and 27,254 pair checks (368 accesses, 183 writes, 8 resets).
- `signoff sim signoff/korva.toml logic_reset`: 0 unknown outputs (47
  samples, 26 outputs).
- `signoff sim signoff/korva.toml logic_flow`: 0 route and 0 DRC
  violations, setup slack 0.0405 ns, hold slack 0.0603 ns, 133 cells
  (before: 0.029 and 0.048 ns, 137 cells, README).
- `signoff sim signoff/korva.toml seq_phases --corner tt`: phase_errors 0
  of 53 checks; pair_margin_ns 0.241 (0.276 before, signoff/korva.toml);
  ctl_edge_ns 0.272; boost_glitch_v 0.33 mV.
- `signoff sim signoff/korva.toml seq_phases --corner sf_cold`: phase_errors
  0; pair_margin_ns 0.256 (0.288 before); ctl_edge_ns 0.260.
- `signoff sim signoff/korva.toml seq_phases --corner fs_hot`: phase_errors
  0; pair_margin_ns 0.356 (0.378 before); ctl_edge_ns 0.373 (WR_EN rising;
  its pairs hold by 1.79 ns or more).
- `make test`: 479 passed.
- `signoff sim signoff/korva.toml pattern --corner tt`: errors 0 of 256
  bits (16 writes, 16 reads), wl_errors 0, vrow_errors 0, start_errors 0;
  at vdd=0.96 (pattern_low_supply) errors 0 of 256 bits, the rest 0 too.
- The supply deck rerun by hand with a 0 V source on each cell (as in
  attempt 1; 103.82 uA in all): free-running flops 40.97 uA (ph 8.82 +
  6.42 became 5.98 + 5.95), phase logic 7.01 (12.61), output drivers 14.51
  (16.83); the clock gates, registers, delay cells and clock inverter as
  before (8.80, 8.29 + 17.91, 3.83, 2.51).

Result: 103.89 uA, 9.5 uA less than attempt 1; kept.
