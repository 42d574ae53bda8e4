# model_write_margin, attempt 3: the imbalance fitted on the small shifts

Item: the model's write margin against the transistors' write_margin of the
same die (wm_error_mv of the model bench, judged by no row).

Model: attempt 2 with each device's scale g_k fitted on its runs at +-25 and
+-75 mV alone (the dies' shifts are mostly within 50 mV; the runs at
+-200 mV saturate), weights 0, 1, 1, 1, 1, 0 on the six shifts; and with
weights 0.1, 1, 1, 1, 1, 0.1, and 0, 0.3, 1, 1, 0.3, 0.

Run: offline on the write runs of the tt calibration at code 7, 1.2 V
(the model bench's write runs, rerun with their tables kept; each g
searched over -3 to 3 in steps of 0.005) against the five tt dies' transistor
tables (wm_die/wm_idle.dat, wm_busy.dat of `signoff sim signoff/korva.toml
model --corner tt --samples 5`), each level's worse side, 2026-12-26.

Result: weights 0,1,1,1,1,0: mean 30.8 mV, largest 62.1 mV; 0.1,1,...,0.1:
mean 29.5, largest 63.9; 0,0.3,1,1,0.3,0: mean 27.0, largest 74.6; against
attempt 2's equal weights, mean 19.6, largest 72.9. Not kept: attempt 2's
equal weights stand.

Also found: the write_margin bench's ramp (about 0.2 mV/ns) lags the static
flip near the edge of bistability. At ss_cold without mismatch (code 8) the
bench reads 526.5 mV idle and 561.1 mV busy; with the ramps ten times slower
534.4 and 588.3 mV; the model's DC runs, 535.5 and 597.5 mV; the cell held
at 580 mV on its busy level flips within 0.1 us (doc/failures.md, entry 52).
The bench reads low there, on the safe side of its row.
