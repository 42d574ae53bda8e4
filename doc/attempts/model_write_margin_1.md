# model_write_margin, attempt 1: each device's response added

Item: the model's write margin against the transistors' write_margin of the
same die (model bench, wm_error_mv, printed, judged by no row), and the
production window that it bounds (signoff/pending, model_write_margin).

Model: WM_j(s) = WM_j(0) + sum_k dWM_j,k(s_k), each device's response from
DC runs of the cell with that device's delvto moved, each run started at
both bitlines high from a .nodeset.

Run: the model bench's 25 fixed-seed dies (`make model-agreement`, five at
each corner) in the CI run of 2026-12-26, and `make trim` of 2026-12-26.

Result: within 18 mV of the transistors at sf_cold, 3 to 245 mV off at the
other corners (below the transistors in 25 of 30 tt dies). In `make trim`
cell (13, 1) of ss die 1 read a write margin of 0 at code 0 (the
transistor sweep without mismatch: 701.8 mV), so ss took code 8 against the
sweep's 7 (doc/failures.md, entry 47). Two causes, found afterwards
(entry 51): the symmetric nominal cell's run settled on its metastable
point, reading the margin at the level, and the step-like responses near
the edge of bistability do not add.
