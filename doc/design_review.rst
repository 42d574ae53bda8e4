=====================================
korva-bank: design review and results
=====================================

The plan was reviewed before design work, in three rounds, by reading the
specification, the locked limits and the plan (the third round also the
built project); the reviews simulated nothing except the simulator speed in
R11 and the two-device mismatch check behind R14. Each finding's failing
case, its severity, the fix folded into the plan (or the reason for none),
and the test or run that covers it, with its result now, are below.

Severity: **high**, a wrong figure or a macro that fails at a corner;
**medium**, a margin or budget lost, or a check that would pass a fault;
**low**, a cost or a documentation gap.

Results name their run. Unless a row says otherwise, "CI run" is the run of
``signoff run`` on signoff/korva.toml, signoff/bitcell.toml and
signoff/array.toml of 2026-12-26 on a clean clone (59 minutes); the
cell rows (snm_read, write_margin) and the array rows (bitline_split,
retention, va_busy, pattern and every bench that places the array) simulate
the extracted layout, the other blocks their schematics. Open items stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 22 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - result now
   * - R1
     - Back-to-back accesses at 50 MHz, ss_cold and 105 C: Va sits 40 to
       90 mV below its code, while SNM, write margin, model and trim assume
       idle Va
     - high
     - C_BL <= 18 fF; Va buffer tail >= 55 uA at every corner; a 40 mV busy
       allowance: snm_read, write_margin and the trim sweep take the worse
       of idle Va and idle Va - 40 mV
     - benches/va_busy.sp at codes 0 and 15 at every corner, held to 40 mV
       by the project row va_busy_drop; snm_read and write_margin print both
       levels; the pattern run
     - va_busy_drop met at every corner: 30.2 to 37.5 mV (ff_hot), limit 40 mV; read SNM 181.8 mV and write margin mean - 3 sigma 479.9 mV at the worse Va; pattern 0 errors at every corner
   * - R2
     - snm_read through va_gen collapses the bitlines; write_margin's VROW
       sags
     - high
     - BL, BLB, VROW and WL held by stiff bench sources at va_gen's own
       operating point, as the definition holds them
     - korva/snm.py and korva/flip.py fail a run whose held bias moved more
       than 1 mV; tests test_snm.py and test_flip.py (bias moved)
     - tests pass; every snm_read and write_margin run of the CI run held
       its biases
   * - R3
     - A DC write-margin sweep upward flips at its first point and reads
       about Va; an unwritable cell passes
     - high
     - the low bitline swept down from Va from the old state (transient
       ramp from .ic); the first flip is the margin
     - korva/flip.py fails a cell that never flips; tests test_flip.py
     - tests pass; write_margin_3sigma met: 479.6 mV at tt (limit 50 mV)
   * - R4
     - Controls that need both clock edges from one flop; SAE into
       equalising bitlines; DOUT read a word late
     - high
     - one flop and one edge type a control (rtl/korva_seq.sv); the pair
       list of the architecture; DOUT valid from mid-P4
     - logic_bench (tests/rtl/tb_korva_seq.sv in Icarus: every pair at
       every edge against a reference model); benches/seq_phases.sp on
       transistors, project row seq_phase_errors at ff_hot, where the
       delay cells leave the least margin; the pattern run at every corner
     - logic_bench 0 failures of 59,621 checks; seq_phase_errors 0 of 53 checks at ff_hot (smallest pair margin 0.224 ns); pattern 0 errors and 0 wordline errors at every corner
   * - R5
     - Sequencer current over its guess; the macro near 250 uA
     - medium
     - budget from Liberty energies; <= 8 free-running flops; ADDR once an
       access, DIN only on writes
     - benches/supply.sp: idd_ua (row supply_current) and seq_idd_ua
     - supply_current met, 224.6 uA at tt (limit 250); the sequencer draws 103.8 uA against its ~90 uA budget after three recorded attempts (pending, seq_current)
   * - R6
     - ADDR, WE and DIN flops unknown after reset
     - medium
     - every flop takes RST_N
     - tests/test_seq_rtl.py (reset in mid-access); logic_reset
       (tests/rtl/tb_korva_seq_reset.sv: any X or Z output after reset
       counts), with two planted reset bugs in tests/test_logic.py
     - tests pass; logic_reset 0 unknown outputs of 26
   * - R7
     - TRIM = 15 at fs_hot, 1.08 V: the OTA's input device leaves
       saturation, Va sits tens of mV low, and va_settle passes on a wrong
       final value
     - medium
     - Va - tap <= 3 mV at idle at codes 0 and 15 at every corner (project
       row va_tap_error); long, wide PMOS mirror. Not met: the
       specification fixes a five-transistor OTA (no cascode, no second
       stage), and four sizings within it are recorded (the row's
       out_of_reach; doc/failures.md, entries 6 and 10)
     - benches/va_settle.sp prints Va - tap at both codes, every corner, at
       1.08 V
     - missed, out of reach: 5.5 to 12.1 mV (fs_hot, code 15), limit 3 mV (pending, va_tap_error)
   * - R8
     - VREF through a few kOhm: Va low and moving with temperature
     - medium
     - VREF feeds only the string and a reference of under 1 uA; the tail
       is mirrored up from VDD; every bench drives VREF through 5 kOhm
     - supply prints vref_ua; va_settle and snm_read run at -40 and 105 C
     - VREF draws 1.84 uA at tt; va_settle up and down, 299 to 492 ns, and snm_read met at -40 and 105 C corners
   * - R9
     - One access dips Va 30 mV at ff_hot on 15 pF; 18 pF does not fit over
       the periphery
     - medium
     - C >= Q / (0.9 x 25 mV) at bcs; MIM tiles over the analog blocks, a
       strip of its own for the rest; macro <= 15,000 um2
     - va_busy prints dip_mv at every corner; the area estimate in README
     - dip_mv 18.0 to 21.0 mV with 15 tiles (12.2 pF at cap bcs); the macro's estimated area with the MIM over every block but the sequencer is 10,704 um2 (make area, the undrawn blocks at their device areas), inside 15,000; 17,528 um2 side by side
   * - R10
     - snm_read_3sigma misjudged from the sigma of SNM: mean - 3 sigma 12 to
       28 mV
     - high
     - the cell sized on the lobe difference (korva/snm.py prints each
       lobe)
     - snm_read_3sigma: 50 fixed seeds at tt (CI); make mismatch at the
       four other corners (doc/mismatch.md)
     - snm_read_3sigma met at tt, 209.3 mV (limit 40); doc/mismatch.md: 142.0 mV at worst (fs_hot), extracted cell
   * - R11
     - A whole signoff run over the time aim: seven 15 to 20 minute macro
       runs plus samples
     - medium
     - settled starts (.ic), few saved nodes, DC-only samples, the KLU
       solver, one analysis a run; no run over 20 minutes
     - README's minutes-per-bench table, measured from the CI run
     - missed: pattern at ss_cold 19.7 minutes in the last CI run but 21.5 (at tt 20.3) in the one before it (limit 20); the whole run 59 minutes (aim 30); pending, run_minutes
   * - S1
     - Nothing shows that the read row really is on VDD: a miswired BOOST
       passes the checkerboard
     - medium
     - the pattern run saves every row supply; korva/pattern.py counts an
       access whose row supply is more than 20 mV off VDD (read) or VA
       (write) during its wordline pulse
     - project row pattern_row_supply; tests test_pattern.py (row left on
       Va, late header, weak header, write row off Va)
     - pattern_row_supply met at every corner: 0 accesses off
   * - S2
     - The checkerboard can't see two addresses that share a row
     - medium
     - the pattern run saves the 16 wordlines; the checker counts an access
       where another wordline rises or the addressed one does not
     - project row pattern_wordlines; test two_rows
     - pattern_wordlines met at every corner: 0
   * - S3
     - The 40 mV busy allowance is assumed by the margin rows but never
       enforced
     - high
     - project row va_busy_drop (40 mV at every corner); the Va buffer's
       input pair widened (doc/failures.md, entry 10)
     - va_busy_drop
     - met: 30.2 to 37.5 mV, limit 40 mV
   * - S4
     - The retention figure can leave out the leakage that enters through
       the bitlines
     - medium
     - retention measures the Va current where va_gen's output enters the
       array and the 16 columns, so the 32 bitlines held at Va are inside
       it; benches/retention_array.sp feeds VA from a bench source through
       one precharge cell a column and counts the same way
     - retention_leakage (signoff/korva.toml and signoff/array.toml)
     - retention_leakage met: 0.692 uA at ff_hot (korva.toml), 0.653 uA at ff_hot (array.toml), limit 2 uA
   * - R12
     - signoff/bitcell.toml's DRC of the bitcell alone: every N+ area an
       LU.b error, every P+ in the n-well an LU.a error
     - high
     - the bitcell carries its own half substrate (p+, VSS) and n-well (n+,
       VDD) tie strips on its mirrored top and bottom edges, shared when
       cells abut
     - drc of the bitcell alone and of the array (signoff/bitcell.toml,
       signoff/array.toml); layout/rules.py's LU.b figure (make rules)
     - bitcell alone and array: DRC 0 errors, LVS match (SIGNOFF PASS on both); rules.py 0 violations on the three GDS
   * - R13
     - The planted layout fault "a tie strip left out" passes drc, lvs and
       the rule script: every N+ area stays within 9.6 to 19.2 um of a tie
     - medium
     - a fault that fails by construction: the bitcell drawn without its
       substrate tie (tests/faults/bitcell_no_tie.patch)
     - signoff/bitcell.toml's [[fault]] bitcell_no_tie, fails drc
     - caught: bitcell_no_tie fails drc (signoff/bitcell.toml's faults check passes)
   * - R14
     - model_snm_agreement reads about 0 mV whatever the model: with no
       mismatch the model and the bench compute one thing
     - high
     - the model is judged die by die under mismatch: in each fixed-seed
       sample it predicts that die's read SNM from its device shifts
       (delvto, read in the same run)
     - model_snm_agreement (locked: 5 samples at each of the five corners)
     - met: at most 1.51 mV (sf_cold, sample 1) over the 25 dies, limit
       15 mV
   * - R15
     - Production reads thresholds from one netlist and confirms on
       another: under one seed they are two dies
     - high
     - the die's shifts read from the confirmation's own netlist in the
       same run, devices matched to cells by their nets
     - production_trim; tests/test_production.py (draws set by alter on
       renamed devices, read back through the procedure's own print lines
       and mapped by nets; missing or garbled devices fail)
     - tests pass; production_trim met on three tt dies (code 7, 0 bits
       in error, 8.0 to 8.1 minutes a die); make trim on three dies of each
       process, 0 bits in error on the 15, code 7 for each (trim/codes.spice)
   * - R16
     - bitline_split and va_busy on "the extracted array" see extracted
       cells on an unloaded wire: tie strips and cell-edge coupling are in
       neither the estimate nor the extraction
     - medium
     - array16x16 listed with its own layout in signoff/korva.toml,
       extracted flat with its cells, wiring, ties and coupling; its
       estimated wire loads removed from array/gen_array.py
     - bitline_split, retention, va_busy, va_loop, va_settle, va_startup,
       supply and pattern on the extracted array
     - met: every bench that places the array simulates array16x16 extracted flat by Magic (each run's cells.spice); the figures above
