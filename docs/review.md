# Design review findings and what covers them

The plan's review found R1 to R11; a second review of the plan (by reading,
with nothing simulated) found S1 to S4. For each: the test or run that covers
it, and its result now. Figures are from the schematic (`signoff sim` or the
CI run of `signoff run signoff/korva.toml`, named in each row) unless a row
says otherwise. "Not yet" means nothing covers the finding yet, and the
finding stands in signoff/pending.

| id | finding, in short | covered by | result now |
|---|---|---|---|
| R1 | Va sags under back-to-back accesses, while SNM, write margin and trim assume idle Va | benches/va_busy.sp at codes 0 and 15 at every corner, held to 40 mV by the project row `va_busy_drop`; snm_read and write_margin print both levels (idle and idle - 40 mV) and take the worse; the trim sweep takes both levels; the pattern run | CI run of 2026-12-25 (schematic): va_busy_drop 37.1 mV at worst (fs_hot, code 15), met; snm_read 181.9 mV at worst (fs_hot), the two levels printed; write_margin_3sigma 484.8 mV |
| R2 | snm_read through va_gen collapses the bitlines; write_margin's VROW sags | snm_read and write_margin hold BL, BLB, VROW, WL with stiff bench sources at va_gen's own operating point; korva/snm.py and korva/flip.py fail a run whose held bias moved more than 1 mV | tests `test_snm.py::*bias_moved*`, `test_flip.py::*moved*` pass; every snm_read and write_margin run holds its biases |
| R3 | A DC write-margin sweep upward flips at its first point and reads about Va | write_margin sweeps the low bitline down from Va from the old state (transient ramp from .ic); korva/flip.py fails a cell that never flips | tests `test_flip.py` (a known flip; a cell that never flips must fail) pass |
| R4 | Controls that need both clock edges from one flop; SAE into equalising bitlines; DOUT read a word late | rtl/korva_seq.sv: each control from one flop and one edge type; tests/rtl/tb_korva_seq.sv checks the phase table in Icarus; benches/seq_phases.sp checks the table on transistors (phase_errors); the pattern run checks DOUT at mid-P4 and at the end of each read | seq_phases (`signoff sim`, schematic, the sequencer driving korva_core itself): 0 of 53 checks fail at tt and at ss_cold; pattern in the CI run of 2026-12-25: 0 errors of 256 at all five corners. The signoff row logic_bench is not built yet (pending) |
| R5 | Sequencer current over its guess; macro near 250 uA | benches/supply.sp prints idd_ua (row supply_current) and seq_idd_ua | CI run of 2026-12-25 (schematic, tt): idd_ua 231.0 uA, met (limit 250); seq_idd_ua 116.0 uA, over its ~90 uA budget: pending (seq_current) |
| R6 | ADDR, WE, DIN flops unknown after reset | every flop of rtl/korva_seq.sv takes RST_N; tests/test_seq_rtl.py runs a reset in mid-access | passes; the signoff row logic_reset (Icarus, fails on any X) is not built yet (pending) |
| R7 | At fs_hot, code 15, 1.08 V, the OTA's input device leaves saturation and Va sits tens of mV low | benches/va_settle.sp prints Va - tap at codes 0 and 15 (va_error_mv), held to 3 mV at 1.08 V at every corner by the project row `va_tap_error` | unmet: 14.4 mV at fs_hot, code 15 (CI run of 2026-12-25, schematic); six sizings recorded (docs/failures.md, entries 6 and 10); in signoff/pending |
| R8 | VREF through a few kOhm makes Va move with temperature | every bench drives VREF through 5 kOhm; va_gen draws only the string and a reference of under 1 uA from VREF (vref_ua in supply); va_settle and snm_read run at both temperature ends (corners at -40 C and 105 C) | VREF draws 1.84 uA at tt (supply, CI run of 2026-12-25, schematic) |
| R9 | One access dips Va 30 mV at ff_hot on 15 pF | va_busy prints dip_mv (the reservoir's sawtooth at steady traffic) at every corner, ff_hot included | dip_mv 17.4 to 19.4 mV over the corners, 19.4 at ff_hot (CI run of 2026-12-25, schematic); the area line of the datasheet is not written yet (pending) |
| R10 | snm_read_3sigma misjudged from the sigma of SNM | the cell sized from the lobe difference (korva/snm.py prints each lobe); snm_read_3sigma runs 50 fixed-seed samples at tt on the schematic cell | snm_read_3sigma 208.6 mV (CI run of 2026-12-25, schematic cell, 50 seeds) |
| R11 | A whole signoff run over the time aim | runs start settled (.ic), save only what they measure; the KLU solver; the README's measured minutes-per-bench table | CI run of 2026-12-25: 29.8 minutes in all; the longest run, pattern at ss_cold, 21.2 minutes, over the 20 allowed: pending (run_minutes); see README, Minutes per bench |
| S1 | No bench shows that the read row really is on VDD: a miswired BOOST passes the checkerboard | the pattern run saves every row supply; korva/pattern.py counts an access whose row supply is more than 20 mV off VDD (read) or VA (write) just before its wordline rises or from 1 ns after it opens (project row `pattern_row_supply`) | tests `test_pattern.py` (row left on Va, late header, weak header, write row off Va) pass; CI run of 2026-12-25: 0 accesses at all five corners (schematic) |
| S2 | The checkerboard can't see two addresses that share a row | the pattern run saves the 16 wordlines; the checker counts an access where any wordline but the addressed one rises, or the addressed one does not (project row `pattern_wordlines`) | test `two_rows` passes; CI run of 2026-12-25: 0 accesses at all five corners (schematic) |
| S3 | The 40 mV busy allowance is assumed by the margin rows but never enforced | the project row `va_busy_drop` holds va_busy's busy_drop_mv to 40 mV at every corner | CI run of 2026-12-25: 37.1 mV at worst (fs_hot), met, after the Va buffer's input pair was widened (docs/failures.md, entry 10); 66.0 mV at fs_hot before |
| S4 | The retention bench can leave out the leakage that enters through the bitlines | benches/retention.sp measures the Va current where va_gen's output enters the Va net of the array and the 16 columns, so the 32 bitlines held at Va by the precharge devices (and each 0-side access device's leakage) are inside the figure; leak_ua adds the array's VDD current; the 5 nA cell budget is taken the same way | CI run of 2026-12-25: 0.693 uA at worst (ff_hot), met (schematic) |
