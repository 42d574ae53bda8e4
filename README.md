# korva-bank

korva-bank is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2 (sg13_lv
devices), the register and sequencing-table store of a power-management
chip's always-on domain. A dual-supply assist holds its read margin: a read
row's cells sit on VDD while the bitlines precharge to a lower, trimmed level
Va (0.75 to 0.90 V in 10 mV steps); a write row and the idle rows sit on Va.
Va comes from an rppd string on the 1.2 V reference, buffered by a
five-transistor OTA with a MIM reservoir. A SystemVerilog sequencer on
sg13g2_stdcell runs each access in four phases of the 200 MHz clock (50 MHz
accesses). Supply 1.08 to 1.32 V, -40 to 105 C.

This is the first cut: the whole macro as transistors (leaf cells in xschem,
levels above in SPICE, the sequencer synthesised and written out as the kit's
cell netlists), working at the typical corner. Nothing is drawn yet; every
figure below is from the schematic.

## Block diagram

```
 CLK RST_N REQ WE ADDR[3:0] DIN[15:0]           TRIM[3:0]    VREF (1.2 V)
   |                                                |           |
 +-v---------------------------------+   +---------v-----------v---------+
 | korva_seq  rtl/korva_seq.sv       |   | va_gen  spice/va_gen.spice    |
 | 29 sg13g2 flops, 2 lgcp gates,    |   |  va_string: 120 rppd units,   |
 | phases P1..P4, READY              |   |   16:1 transmission-gate tree |
 +--+-------+--------+-----------+---+   |  va_ota: 5T NMOS-input OTA,   |
    |A[3:0] |WL_EN   |PRE_N,SAE, |D      |   unity gain, tail mirrored   |
    |       |BOOST_EN|WR_EN      |[15:0] |   from a <1 uA VREF reference |
    v       v        |           |       |  va_res: cap_cmim reservoir   |
 +-------------------+--+        |       +--------------+----------------+
 | rowdec  spice/rowdec |        |                      | VA
 | 2 predec, 16 wldrv   |        |                      |
 +--+----------+--------+        |       +--------------+----------------+
    |WL[15:0]  |BOOST[15:0]      |       | array16x16  array/array16x16  |
    |          +---------------------->  | rowhdr x16: VROW = VDD (read) |
    +--------------------------------->  |   or VA (idle, write)         |
                                 |       | bitcell x256 (6T)             |
                                 v       +--------------+----------------+
 +---------------------------------------------+        | BL/BLB[15:0]
 | column x16  spice/column.spice              | <------+
 |  precharge + equalise to VA, senseamp with  |
 |  output latch, cross-coupled write driver   | ---> DOUT[15:0]
 +---------------------------------------------+
```

korva_bank (spice/korva_bank.spice) is korva_seq and korva_core
(spice/korva_core.spice: va_gen, rowdec, array16x16, 16 columns).

## Results

Every figure below is from the schematic (no layout is drawn yet), measured
by the CI run of `signoff run signoff/korva.toml` on 2026-12-25 on a clean
clone (run folders build/signoff/korva/spec/BENCH/CORNER), unless a row
names another run. Corners: tt, ss_cold, ff_hot, sf_cold, fs_hot (the
specification's five); "worst" is the worst of all the corners the row names.

| row (bench) | limit | worst | where | range over the corners | status |
|---|---|---|---|---|---|
| pattern_tt (pattern): bits in error, whole macro with the sequencer as transistors | 0 | 0 of 256 | tt | - | met, schematic |
| pattern (pattern): bits in error at every corner | 0 | 0 | all five | 0 | met, schematic |
| pattern_bits (pattern): bits compared | >= 256 | 256 | all five | 256 | met, schematic |
| pattern_low_supply, stretch (pattern at 0.96 V) | 0 | 0 | tt, 0.96 V | - | met, schematic |
| pattern_wordlines (pattern, project row, S2): accesses with a wrong wordline | 0 | 0 | all five | 0 | met, schematic |
| pattern_row_supply (pattern, project row, S1): accesses with the row supply off by > 20 mV | 0 | 0 | all five | 0 | met, schematic |
| pattern_start (pattern, project row): cells not at the inverse pattern at the start | 0 | 0 | all five | 0 | met, schematic |
| snm_read (snm_read): read SNM, the worse of idle Va and idle Va - 40 mV | >= 120 mV | 181.9 mV | fs_hot | 181.9 to 268.4 mV | met, schematic cell |
| snm_read_3sigma (snm_read, 50 fixed seeds) | >= 40 mV | 208.6 mV | tt | - | met, schematic cell |
| snm_read_3sigma_stretch | >= 60 mV | 208.6 mV | tt | - | met, schematic cell |
| write_margin_3sigma (write_margin, 50 fixed seeds) | >= 50 mV | 484.8 mV | tt | - | met, schematic cell |
| bitline_split (bitline_split, far word, -40 and 105 C) | >= 100 mV | 820.1 mV | fs_hot, -40 C | 820.1 to 949.8 mV | met, schematic |
| retention_leakage (retention, VA current incl. the 32 bitlines, plus the array's VDD current) | <= 2 uA | 0.693 uA | ff_hot | 0.023 to 0.693 uA | met, schematic |
| supply_current (supply): VDD and VREF, read/write at 50 MHz | <= 250 uA | 231.0 uA | tt | - | met, schematic |
| sequencer alone (supply, seq_idd_ua; R5) | ~90 uA budget | 116.0 uA | tt | - | over budget, pending |
| core alone / VREF (supply, core_idd_ua / vref_ua) | - | 113.2 uA / 1.84 uA | tt | - | printed |
| va_phase_margin (va_loop, codes 0 and 15) | >= 55 deg | 77.8 deg | ff_hot | 77.8 to 80.9 deg | met, schematic |
| va_settle_up (va_settle) | <= 1000 ns | 466 ns | fs_hot | 301 to 466 ns | met, schematic |
| va_settle_down (va_settle) | <= 1000 ns | 517 ns | fs_hot | 368 to 517 ns | met, schematic |
| va_startup (va_startup) | <= 10 us | 2.29 us | ss_cold | 1.45 to 2.29 us | met, schematic |
| va_busy_drop (va_busy, project row, R1/S3) | <= 40 mV | 37.1 mV | fs_hot, code 15 | 29.7 to 37.1 mV | met, schematic |
| reservoir sawtooth (va_busy, dip_mv; R9) | - | 19.4 mV | ff_hot, code 15 | 17.4 to 19.4 mV | printed |
| va_tap_error (va_settle at 1.08 V, project row, R7) | <= 3 mV | 14.4 mV | fs_hot, code 15 | 6.5 to 14.4 mV | missed, pending |
| model_snm_agreement, production_trim, logic_bench, logic_reset, logic_route, logic_setup_slack, logic_hold_slack | | | | | not built yet, pending |

Planted faults (signoff's faults check, same run): access_two_fingers is
caught (snm_read goes from pass to fail); access_wide is not (read SNM stays
at 147 mV at fs_hot, see docs/failures.md, entry 5), and stands in
signoff/pending. The run's verdict: SIGNOFF OPEN (all that failed is on the
pending list), not signed off.

## Set-up and the two commands

The project needs these tools on PATH: `signoff` (the sign-off command; its
last line is the verdict, and only `SIGNOFF PASS` is signed off), ngspice,
xschem, Yosys, Icarus Verilog, GNU make, python3; and the IHP SG13G2 kit under
$PDK_ROOT (default /opt/pdk). On a fresh machine each command below builds
what it needs from source (and installs the Python packages pytest and numpy
if they are missing):

    make pattern    # the main job: the checkerboard on the whole macro at tt
    make test       # builds everything, then passes the tests

`.ci/run` runs `make test`, prints signoff/pending, then `signoff run` on each
configuration in signoff/ (today one: signoff/korva.toml, kind models,
including the specification's locked limits, signoff/korva.limits.toml).
`signoff sim signoff/korva.toml BENCH --corner tt` runs one bench while
designing.

## Minutes per bench

Measured in the same CI run: the wall time of each ngspice run (from its
run.log's creation to its last write), with eight runs sharing the
machine's eight cores, so each is slower than alone (the pattern run at tt
took 17.4 minutes in a `signoff sim` with fewer runs beside it). The whole CI run
took 29.8 minutes (signoff's spec check 1764 s); a second CI run of the
same sources, the same day, took 30.8 minutes (1824 s; pattern at ss_cold
20.3 minutes) with the same figures. The specification aims at 30.

| bench | runs | minutes per run | longest |
|---|---|---|---|
| pattern | 6 (five corners, tt at 0.96 V) | 18.7 to 21.2 | ss_cold, 21.2 |
| va_busy | 5 | 6.2 to 6.8 | tt, 6.8 |
| supply | 1 | 6.5 | tt, 6.5 |
| va_loop | 5 | 1.9 to 2.1 | fs_hot, 2.1 |
| va_settle | 10 (five corners, each also at 1.08 V) | 1.5 to 1.8 | ff_hot and sf_cold at 1.08 V, 1.8 |
| va_startup | 5 | 1.3 to 1.4 | tt and sf_cold, 1.4 |
| bitline_split | 10 (five corners, -40 and 105 C) | 0.7 to 1.1 | fs_hot at -40 C, 1.1 |
| retention | 5 | 0.5 to 0.7 | sf_cold, 0.7 |
| write_margin | 50 samples at tt | 0.2 to 0.4 | - |
| snm_read | 5 corners and 50 samples at tt | 0.1 to 0.2 | - |

The pattern run at ss_cold, 21.2 minutes, is over the 20 minutes that one
run may take (R11); it stands in signoff/pending (run_minutes).

## Where things are

| path | what |
|---|---|
| xschem/ | leaf cells: bitcell, rowhdr, precharge, senseamp, wrdrv, predec, wldrv, va_string, va_ota, va_res |
| array/ | gen_array.py and the array16x16.spice that it types out |
| spice/ | column, rowdec, va_gen, korva_core, korva_bank |
| rtl/, synth/, mk/seq.mk | the sequencer, its Yosys script and its netlister |
| trim/codes.spice | the trim code for each process, with the sweep that picked it |
| benches/ | the signoff benches (plain ngspice decks) and their starting states |
| korva/ | measurement code: SNM extractor, flip finder, settling finder, pattern checker |
| tests/ | pytest tests; tests/cases/ holds their inputs; tests/faults/ the planted faults |
| signoff/ | korva.toml, the locked limits, and pending (every open item) |
| docs/ | review.md (design-review findings and what covers them), failures.md |

## Open items

Everything not yet met or not yet built is in signoff/pending, which CI
prints. In short: the layout (bitcell, rowhdr, array) and its extracted
figures, the Python model, the production trim procedure, the logic bench,
reset test and OpenROAD flow, the datasheet; and, with their best figures,
Va - tap at 1.08 V (R7), the planted fault access_wide, the sequencer's
current against its budget, the Va buffer's area and the longest run's
minutes.
