# model_write_margin, attempt 2: runs that approach along the old state, one net imbalance

Item: the model's write margin against the transistors' write_margin of the
same die (wm_error_mv of the model bench, judged by no row).

Model: each write run brings the cell to the bias along its old state (one
DC sweep: the other bitline rises from 0 to the level, then the low one
falls; benches/model/cell_write.sp), so the nominal cell no longer settles
on its metastable point. The six shifts enter through one net imbalance,
a = sum_k g_k s_k, read off the device with the widest response
(model/korva_model.py, write_imbalance; g_k the least-squares scale of each
device's responses onto the reference's, over the six shifts run).

Runs: `signoff sim signoff/korva.toml model --corner CORNER --samples 5 -j 2`
at each of the five corners (2026-12-26, 25 dies), and the same five tt dies
evaluated offline with the additive combination of attempt 1 on the new runs.

Result (|wm_model_mv - wm_die_mv|, the worse level and side):
tt 2.4 to 71.2 mV, ss_cold 11.4 to 33.4, ff_hot 4.2 to 27.8, sf_cold 2.1 to
28.8, fs_hot 15.1 to 62.3. On the five tt dies, each level's worse side: mean
19.6 mV, largest 72.9 mV, where attempt 1's sum gave mean 78.6 mV, largest
223.3 mV. The largest errors are dies whose shifts pull against each other
(tt die 5: PD1 +37.5 mV, PD2 +11.6 mV). The model's window at 1.08 V is 0 to
15 at every corner.
