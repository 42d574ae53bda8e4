# run_minutes, attempt 4: a longer time-step cap, and where the time goes

Budget: no run over 20 minutes (R11); the pattern run.

Change tried: the pattern deck's `.tran 0.2n 650n` caps ngspice's time step
at its print step, 0.2 ns; the cap was raised to 0.5 ns and to 1 ns
(`.tran 0.2n 650n 0 0.5n`, `... 0 1n`). Beside it, the start check's
behavioural source (build/ic/pattern_ic.spice, bstart_check, a sum of 256
comparisons) was gated off after 0.2 ns, to see whether its steps held
Newton's method back.

Runs: the deck of `signoff sim signoff/korva.toml pattern --corner
ss_cold`, cut to its first 100 ns, with `rusage all` at its end, four
copies run beside one another and beside six other runs on the eight cores
(2026-12-26):

| deck | time points | Newton iterations | transient (s) | of it, device load (s) | factor (s) |
|---|---:|---:|---:|---:|---:|
| as built (0.2 ns cap) | 1300 | 6182 | 168.6 | 143.4 | 18.3 |
| start check gated after 0.2 ns | 1300 | 6182 | 164.7 | 140.3 | 17.7 |
| 0.5 ns cap, check gated | 1235 | 6200 | 153.8 | - | - |
| 1 ns cap, check gated | stopped at 6.604 ns: 'Timestep too small', node xdut.xcore.xarr.q_0_0 | | | | |

The whole run with a 1 ns cap and the start check as built stopped at the
same 6.604 ns ('Timestep too small', node start_count).

Result: not kept. The start check costs nothing (the same iterations); a
0.5 ns cap saves 5 % of the time points and none of the iterations; a 1 ns
cap stops the run just after reset. The time goes into evaluating the
devices: 85 % of the transient is ngspice's device load, about 23 ms an
iteration for the macro's some 3,900 PSP transistors (array16x16 extracted
1,840; the sequencer's kit cells about 1,030; the 16 columns 592; the row
decoder about 300; va_gen 171), at 4.8 iterations a time point and 12 time
points a nanosecond, which the 200 MHz clock's edges set. The matrix
factor and solve take 12 %. The deck keeps its 0.2 ns cap.
