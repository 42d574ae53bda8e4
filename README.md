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

RESULTS_TABLE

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

MINUTES_TABLE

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
reset test and OpenROAD flow, and the figures listed there with their best
values.
