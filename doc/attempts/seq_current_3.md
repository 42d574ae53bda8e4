# seq_current, attempt 3: PRE_N held by an OR with SAE in place of a delay cell

Budget: supply.seq_idd_ua, about 90 uA at tt (the plan's Budgets, R5);
103.89 uA after attempt 2 (doc/attempts/seq_current_2.md).

Circuit: attempt 2, with the delay cell on PRE_N (u_dly_pre_n,
sg13g2_dlygate4sd3_1) replaced by an sg13g2_or2_1 of pre_n_q and the SAE
net (u_ilk_pre_n), so that PRE_N falls only once SAE has fallen through the
OR's threshold, in place of a fixed delay that outlasts SAE's fall. Liberty
(typical) gives the OR about 6 fJ an edge against the delay cell's 21; in
attempt 2 the delay cell drew 1.93 uA. flow/keep.tcl, flow/sta.tcl and
flow/flow.py took the new cell among the kept ones.

Runs (schematic, kit cells):
- `signoff sim signoff/korva.toml supply --corner tt`: seq_idd_ua 102.50 uA,
  idd_ua 225.52 uA.
- `signoff sim signoff/korva.toml seq_phases --corner ff_hot`: phase_errors
  0 of 53 checks, but pair_margin_ns 0.066 (0.224 in attempt 2): SAE at 10%
  of VDD against PRE_N at 90%, in each of the four reads. The OR starts
  PRE_N's fall when SAE crosses its threshold, near half of VDD; SAE's tail
  from there to 10%, against the OR's and buf_2's delays, leaves 66 ps.
  ctl_edge_ns 0.206, boost_glitch_v 0.38 mV.
- `signoff sim signoff/korva.toml logic_bench`: 0 failures of 59,621
  checks; logic_reset: 0 unknown outputs; logic_flow: 0 route and 0 DRC
  violations, setup slack 0.0554 ns, hold slack 0.0666 ns, 132 cells.
- Not run: seq_phases at the other corners, make test and pattern on this
  attempt.

Result: 1.39 uA less, for the tightest pair's margin cut from 0.224 to
0.066 ns at ff_hot, at a corner where the row is run because the margin is
smallest there with the delay cell, and with no run of the other corners to
show where it is smallest now. Not kept: the design stays at attempt 2
(103.89 uA).

## After three attempts: what the architecture fixes

The design as kept (attempt 2) draws 103.89 uA. Its supply deck, rerun by
hand with a 0 V source on each cell (103.82 uA in all; a copy of the run's
deck, not committed), splits it as below. The loads' charge comes from the
same kind of rerun of attempt 3's netlist, whose drivers and loads are
attempt 2's, with a 0 V source on each output into the core and only the
current that flows out to the core counted. Schematic, kit cells, tt.

| part | uA | why no change of the sequencer's cells removes it |
|---|---|---|
| clock into the 8 free-running flops | 28.4 | about 8 x 3.55 uA, the busy flop's own current with its Q steady; the architecture keeps the counter and the five controls free-running on the 200 MHz clock |
| their outputs' toggles | 12.6 | 11 toggles an access: the phase table's edges of the five controls and four of the phase counter, the least that four phases need |
| DIN register | 17.9 | the bench changes all 16 bits at each write; DIN loads on writes through a clock gate (architecture) |
| ADDR and WE register | 8.3 | loads at each access (architecture) |
| clock gates | 8.8 | the architecture's two sg13g2_lgcp_1 gates; u_cg_acc's latch sees every clock edge |
| clock inverter of the two falling-edge flops | 2.5 | the kit has no falling-edge flop |
| the five controls' loads (C V f) | 13.1 | PRE_N 3.48, WL_EN 2.83, WR_EN 2.84, SAE 2.62, BOOST_EN 1.30 uA: about 58, 47, 95, 87 and 43 fF at their rates (50 MHz for PRE_N and WL_EN, 25 MHz for the others) |
| sum | 91.5 | over the ~90 uA budget before any logic, delay cell or driver's own energy |
| phase logic | 7.0 | 14 cells |
| delay cells | 3.8 | the order of BOOST_EN after the address and of SAE before PRE_N |
| drivers' own energy | 1.5 | buf_2 x4 and buf_4, beyond the loads' charge |

(The register rows include their own loads: the D lines take 3.30 uA and
the A lines 0.94 uA of the registers' 26.2.) Under the architecture's rules
and the bench's traffic, the budget is out of reach by at least 1.5 uA with
no phase logic, no delay cells and lossless drivers, and by 13.9 uA as
built.
