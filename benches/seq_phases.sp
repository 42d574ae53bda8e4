korva-bank seq_phases: the sequencer's transistor netlist against the phase table
* korva_seq (Yosys onto sg13g2_stdcell, written as kit-cell instances) at
* 200 MHz through reset, writes, reads, back-to-back accesses, an idle cycle
* and an asynchronous reset in mid-access. It drives korva_core, as in
* korva_bank: the row decoder's wordlines and row supplies are part of what
* is checked, and every output carries the core's own load.
*
* Prints
*   phase_errors   phase-table violations found (level checks and pairs)
*   phase_checks   how many checks were made
*   pair_margin_ns the smallest time by which a pair of the list holds (the
*                  tightest is SAE falling before PRE_N falls, set by a delay cell)
*   seq_idd_ua     the sequencer's own mean supply current over a read and a
*                  write back to back (alternating read and write at 50 MHz)
*   core_idd_ua    the core's mean supply current (VDDC), same window
*   boost_glitch_v the highest BOOST on the previous row while a read loads
*                  a new address (that row must not be boosted)
*   ctl_edge_ns    the slowest 10-90% edge of the five controls
*   wl_edge_ns     the slower 10-90% edge of a wordline

.include ../build/xschem/predec.spice
.include ../build/xschem/wldrv.spice
.include ../spice/rowdec.spice
.include ../build/seq/korva_seq.spice

* ---- supplies: the sequencer and the core each on a source of its own, so
* that their currents are their own; VDD feeds the bench's inverters ---------
vdd  VDD  0 {vdd}
vdds VDDS 0 {vdd}
vddc VDDC 0 {vdd}
vss  VSS  0 0

* ---- clock: 200 MHz, rising edges at 5 ns x k; the source carries the
* complement and a kit inverter restores it (100 ps source edges) ----------
vclk clk_n 0 pulse({vdd} 0 4.95n 100p 100p 2.4n 5n)
xiclk CLK clk_n VDD VSS sg13g2_inv_1

* ---- inputs: each source carries the complement of its input, through a kit
* inverter; they change 0.5 ns after a falling clock edge (at 5k + 3 ns).
* Between access starts REQ stays high and WE, ADDR and DIN carry other
* values, which the sequencer must ignore. RST_N is low until 8.5 ns, and
* again from 131 ns (in P3 of a write) to 136.5 ns.
vrst rst_src 0 pwl 0 {vdd} 8.45n {vdd} 8.55n 0 130.95n 0 131.05n {vdd}
+ 136.45n {vdd} 136.55n 0
xirst RST_N rst_src VDD VSS sg13g2_inv_1
* Per 5 ns input slot (the value before each rising edge), from 13 ns:
*   slot   13 18 23 28 | 33 38 43 48 | 53 58 63 68 | 73 78 83 88 | 93 | 98 103 108 113 | 118 123
*   REQ     1  1  1  1 |  1  1  1  1 |  1  1  1  1 |  1  1  1  1 |  0 |  1   1   1   1 |   1   0
*   WE      1  0  0  0 |  0  1  1  1 |  1  0  0  0 |  0  1  1  1 |  1 |  0   1   1   1 |   1   0
*   ADDR    5 12 12 12 |  5  0  0  0 | 10  3  3  3 | 10  6  6  6 | 15 |  3  12  12  12 |   3   0
*   DIN    w1  F  F  F |  0  F  F  F | w2  0  0  0 |  F  F  F  F |  F |  0   F   F   F |  w3   0
* (F = FFFF; w1 = A5C3, w2 = 5A3C, w3 = C33C), then after the reset, with
* the inputs moving once per access as a host moves them:
*   slot  138   158   178   198
*   REQ     1     1     1     1
*   WE      1     0     1     0
*   ADDR    6     6     9     9
*   DIN  5555  5555  AAAA  AAAA
* Accesses start at 15 W5, 35 R5, 55 W10, 75 R10, 100 R3, 120 W3 (cut by
* the reset at 131), 140 W6, 160 R6, 180 W9, 200 R9. DIN bits that share a
* waveform share a source; every input has its own inverter.
vreq req_src 0 pwl 0 {vdd} 12.95n {vdd} 13.05n 0 92.95n 0 93.05n {vdd}
+ 97.95n {vdd} 98.05n 0 122.95n 0 123.05n {vdd} 137.95n {vdd} 138.05n 0
vwe we_src 0 pwl 0 {vdd} 12.95n {vdd} 13.05n 0 17.95n 0 18.05n {vdd}
+ 37.95n {vdd} 38.05n 0 57.95n 0 58.05n {vdd} 77.95n {vdd} 78.05n 0
+ 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0 122.95n 0 123.05n {vdd}
+ 137.95n {vdd} 138.05n 0 157.95n 0 158.05n {vdd} 177.95n {vdd} 178.05n 0
+ 197.95n 0 198.05n {vdd}
vad0 ad0_src 0 pwl 0 {vdd} 12.95n {vdd} 13.05n 0 17.95n 0 18.05n {vdd}
+ 32.95n {vdd} 33.05n 0 37.95n 0 38.05n {vdd} 57.95n {vdd} 58.05n 0
+ 72.95n 0 73.05n {vdd} 92.95n {vdd} 93.05n 0 102.95n 0 103.05n {vdd}
+ 117.95n {vdd} 118.05n 0 122.95n 0 123.05n {vdd} 177.95n {vdd} 178.05n 0
vad1 ad1_src 0 pwl 0 {vdd} 52.95n {vdd} 53.05n 0 102.95n 0 103.05n {vdd}
+ 117.95n {vdd} 118.05n 0 122.95n 0 123.05n {vdd} 137.95n {vdd} 138.05n 0
+ 177.95n 0 178.05n {vdd}
vad2 ad2_src 0 pwl 0 {vdd} 12.95n {vdd} 13.05n 0 37.95n 0 38.05n {vdd}
+ 77.95n {vdd} 78.05n 0 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0
+ 117.95n 0 118.05n {vdd} 137.95n {vdd} 138.05n 0 177.95n 0 178.05n {vdd}
vad3 ad3_src 0 pwl 0 {vdd} 17.95n {vdd} 18.05n 0 32.95n 0 33.05n {vdd}
+ 52.95n {vdd} 53.05n 0 57.95n 0 58.05n {vdd} 72.95n {vdd} 73.05n 0
+ 77.95n 0 78.05n {vdd} 92.95n {vdd} 93.05n 0 97.95n 0 98.05n {vdd}
+ 102.95n {vdd} 103.05n 0 117.95n 0 118.05n {vdd} 177.95n {vdd} 178.05n 0
xireq REQ req_src VDD VSS sg13g2_inv_1
xiwe WE we_src VDD VSS sg13g2_inv_1
xiad0 ADDR0 ad0_src VDD VSS sg13g2_inv_1
xiad1 ADDR1 ad1_src VDD VSS sg13g2_inv_1
xiad2 ADDR2 ad2_src VDD VSS sg13g2_inv_1
xiad3 ADDR3 ad3_src VDD VSS sg13g2_inv_1
* bits 0 6 10
vdin0_6_10 din0_6_10_src 0 pwl 0 {vdd} 12.95n {vdd} 13.05n 0 32.95n 0 33.05n {vdd}
+ 37.95n {vdd} 38.05n 0 52.95n 0 53.05n {vdd} 72.95n {vdd} 73.05n 0
+ 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0 117.95n 0 118.05n {vdd}
+ 137.95n {vdd} 138.05n 0 177.95n 0 178.05n {vdd}
xidin0 DIN0 din0_6_10_src VDD VSS sg13g2_inv_1
xidin6 DIN6 din0_6_10_src VDD VSS sg13g2_inv_1
xidin10 DIN10 din0_6_10_src VDD VSS sg13g2_inv_1
* bits 1 7 13
vdin1_7_13 din1_7_13_src 0 pwl 0 {vdd} 12.95n {vdd} 13.05n 0 32.95n 0 33.05n {vdd}
+ 37.95n {vdd} 38.05n 0 52.95n 0 53.05n {vdd} 72.95n {vdd} 73.05n 0
+ 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0 117.95n 0 118.05n {vdd}
+ 177.95n {vdd} 178.05n 0
xidin1 DIN1 din1_7_13_src VDD VSS sg13g2_inv_1
xidin7 DIN7 din1_7_13_src VDD VSS sg13g2_inv_1
xidin13 DIN13 din1_7_13_src VDD VSS sg13g2_inv_1
* bits 2 4 14
vdin2_4_14 din2_4_14_src 0 pwl 0 {vdd} 17.95n {vdd} 18.05n 0 32.95n 0 33.05n {vdd}
+ 37.95n {vdd} 38.05n 0 57.95n 0 58.05n {vdd} 72.95n {vdd} 73.05n 0
+ 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0 122.95n 0 123.05n {vdd}
+ 137.95n {vdd} 138.05n 0 177.95n 0 178.05n {vdd}
xidin2 DIN2 din2_4_14_src VDD VSS sg13g2_inv_1
xidin4 DIN4 din2_4_14_src VDD VSS sg13g2_inv_1
xidin14 DIN14 din2_4_14_src VDD VSS sg13g2_inv_1
* bits 3 5 9
vdin3_5_9 din3_5_9_src 0 pwl 0 {vdd} 17.95n {vdd} 18.05n 0 32.95n 0 33.05n {vdd}
+ 37.95n {vdd} 38.05n 0 57.95n 0 58.05n {vdd} 72.95n {vdd} 73.05n 0
+ 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0 122.95n 0 123.05n {vdd}
+ 177.95n {vdd} 178.05n 0
xidin3 DIN3 din3_5_9_src VDD VSS sg13g2_inv_1
xidin5 DIN5 din3_5_9_src VDD VSS sg13g2_inv_1
xidin9 DIN9 din3_5_9_src VDD VSS sg13g2_inv_1
* bits 8
vdin8 din8_src 0 pwl 0 {vdd} 12.95n {vdd} 13.05n 0 32.95n 0 33.05n {vdd}
+ 37.95n {vdd} 38.05n 0 52.95n 0 53.05n {vdd} 72.95n {vdd} 73.05n 0
+ 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0 122.95n 0 123.05n {vdd}
+ 137.95n {vdd} 138.05n 0 177.95n 0 178.05n {vdd}
xidin8 DIN8 din8_src VDD VSS sg13g2_inv_1
* bits 11
vdin11 din11_src 0 pwl 0 {vdd} 17.95n {vdd} 18.05n 0 32.95n 0 33.05n {vdd}
+ 37.95n {vdd} 38.05n 0 57.95n 0 58.05n {vdd} 72.95n {vdd} 73.05n 0
+ 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0 117.95n 0 118.05n {vdd}
+ 177.95n {vdd} 178.05n 0
xidin11 DIN11 din11_src VDD VSS sg13g2_inv_1
* bits 12
vdin12 din12_src 0 pwl 0 {vdd} 17.95n {vdd} 18.05n 0 32.95n 0 33.05n {vdd}
+ 37.95n {vdd} 38.05n 0 57.95n 0 58.05n {vdd} 72.95n {vdd} 73.05n 0
+ 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0 117.95n 0 118.05n {vdd}
+ 137.95n {vdd} 138.05n 0 177.95n 0 178.05n {vdd}
xidin12 DIN12 din12_src VDD VSS sg13g2_inv_1
* bits 15
vdin15 din15_src 0 pwl 0 {vdd} 12.95n {vdd} 13.05n 0 32.95n 0 33.05n {vdd}
+ 37.95n {vdd} 38.05n 0 52.95n 0 53.05n {vdd} 72.95n {vdd} 73.05n 0
+ 97.95n 0 98.05n {vdd} 102.95n {vdd} 103.05n 0 122.95n 0 123.05n {vdd}
+ 177.95n {vdd} 178.05n 0
xidin15 DIN15 din15_src VDD VSS sg13g2_inv_1

* ---- the sequencer -------------------------------------------------------
xseq CLK RST_N REQ WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRE_N BOOST_EN WL_EN WR_EN SAE READY VDDS VSS korva_seq

* ---- its loads: the core itself ----------------------------------------------
* korva_core as korva_bank joins it (va_gen, rowdec, array16x16 with its row
* headers, 16 columns, and the core's own wire loads), so that every control,
* address and data line carries the leaves' real gates and the decoder is
* checked through to the wordlines and row supplies. The core has a supply of
* its own (VDDC, the same {vdd}) so that the sequencer's current stays its
* own. It starts settled from busy_ic.spice (the checkerboard, Va and the row
* supplies of a korva_core instance named xcore), and VREF arrives through
* 5 kOhm as in every bench.
.include ../build/xschem/bitcell.spice
.include ../build/xschem/rowhdr.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/senseamp.spice
.include ../build/xschem/wrdrv.spice
.include ../build/xschem/va_string.spice
.include ../build/xschem/va_ota.spice
.include ../build/xschem/va_res.spice
.include ../array/array16x16.spice
.include ../spice/column.spice
.include ../spice/va_gen.spice
.include ../spice/korva_core.spice
.include ../trim/codes.spice
.include ../build/ic/busy_ic.spice
vref vref_src 0 {vref}
rref vref_src VREF 5k
xcore VREF TRIM0 TRIM1 TRIM2 TRIM3 A0 A1 A2 A3
+ PRE_N BOOST_EN WL_EN WR_EN SAE
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDDC VSS korva_core
* TRIM: the process's code from trim/codes.spice, through kit inverters.
vntrim0 ntrim0 0 {vdd*(1-trim_b0)}
vntrim1 ntrim1 0 {vdd*(1-trim_b1)}
vntrim2 ntrim2 0 {vdd*(1-trim_b2)}
vntrim3 ntrim3 0 {vdd*(1-trim_b3)}
xit0 TRIM0 ntrim0 VDD VSS sg13g2_inv_1
xit1 TRIM1 ntrim1 VDD VSS sg13g2_inv_1
xit2 TRIM2 ntrim2 VDD VSS sg13g2_inv_1
xit3 TRIM3 ntrim3 VDD VSS sg13g2_inv_1
* READY and DOUT: the host's kit inverters.
xiready ready_n READY VDD VSS sg13g2_inv_1
xlo0 lo0 DOUT0 VDD VSS sg13g2_inv_1
xlo1 lo1 DOUT1 VDD VSS sg13g2_inv_1
xlo2 lo2 DOUT2 VDD VSS sg13g2_inv_1
xlo3 lo3 DOUT3 VDD VSS sg13g2_inv_1
xlo4 lo4 DOUT4 VDD VSS sg13g2_inv_1
xlo5 lo5 DOUT5 VDD VSS sg13g2_inv_1
xlo6 lo6 DOUT6 VDD VSS sg13g2_inv_1
xlo7 lo7 DOUT7 VDD VSS sg13g2_inv_1
xlo8 lo8 DOUT8 VDD VSS sg13g2_inv_1
xlo9 lo9 DOUT9 VDD VSS sg13g2_inv_1
xlo10 lo10 DOUT10 VDD VSS sg13g2_inv_1
xlo11 lo11 DOUT11 VDD VSS sg13g2_inv_1
xlo12 lo12 DOUT12 VDD VSS sg13g2_inv_1
xlo13 lo13 DOUT13 VDD VSS sg13g2_inv_1
xlo14 lo14 DOUT14 VDD VSS sg13g2_inv_1
xlo15 lo15 DOUT15 VDD VSS sg13g2_inv_1

* ---- the phase table, as expected levels ------------------------------------
* Each check compares a level with the table in the last part of every
* half clock period: the first 2.0 ns after each clock edge (and 1.5 ns
* after the reset at 131 ns) is left for the edge itself, since BOOST_EN
* leaves through two delay cells (korva_seq.sv). A control in the wrong
* phase, missing, doubled or not settled 2 ns after its edge shows as time
* in error; one on the wrong edge type is 2.5 ns off and shows in the last
* 0.5 ns of a half period. With t0 an access's start (15 W, 35 R, 55 W,
* 75 R, 100 R, 120 W cut at 131, 140 W, 160 R, 180 W, 200 R), the table
* gives (ns):
*   PRE_N high t0+2.5 .. t0+17.5;  BOOST_EN reads t0 .. t0+15;
*   WL_EN reads t0+5 .. t0+10, writes t0+5 .. t0+15;  WR_EN as WL_EN on writes;
*   SAE reads t0+12.5 .. t0+17.5;  READY low t0 .. t0+15; all low (READY
*   high) in reset.
.func on(a,b) '(time >= a) && (time < b)'
.func bad(x,e) '(abs(x/vdd - e) > 0.5) ? 1 : 0'
bmask mask 0 V = '((time - 2.5n*floor(time/2.5n)) >= 2.0n) && (on(131n,132.5n) == 0) && (time > 1n) ? 1 : 0'
bepre epre 0 V = 'v(mask) * bad(v(PRE_N), (on(17.5n,32.5n) || on(37.5n,52.5n) || on(57.5n,72.5n)
+ || on(77.5n,92.5n) || on(102.5n,117.5n) || on(122.5n,131n) || on(142.5n,157.5n)
+ || on(162.5n,177.5n) || on(182.5n,197.5n) || on(202.5n,217.5n)) ? 1 : 0)'
bebst ebst 0 V = 'v(mask) * bad(v(BOOST_EN), (on(35n,50n) || on(75n,90n) || on(100n,115n)
+ || on(160n,175n) || on(200n,215n)) ? 1 : 0)'
bewl  ewl  0 V = 'v(mask) * bad(v(WL_EN), (on(20n,30n) || on(40n,45n) || on(60n,70n) || on(80n,85n)
+ || on(105n,110n) || on(125n,131n) || on(145n,155n) || on(165n,170n) || on(185n,195n)
+ || on(205n,210n)) ? 1 : 0)'
bewr  ewr  0 V = 'v(mask) * bad(v(WR_EN), (on(20n,30n) || on(60n,70n) || on(125n,131n)
+ || on(145n,155n) || on(185n,195n)) ? 1 : 0)'
besae esae 0 V = 'v(mask) * bad(v(SAE), (on(47.5n,52.5n) || on(87.5n,92.5n) || on(112.5n,117.5n)
+ || on(172.5n,177.5n) || on(212.5n,217.5n)) ? 1 : 0)'
berdy erdy 0 V = 'v(mask) * bad(v(READY), (on(15n,30n) || on(35n,50n) || on(55n,70n) || on(75n,90n)
+ || on(100n,115n) || on(120n,131n) || on(140n,155n) || on(160n,175n) || on(180n,195n)
+ || on(200n,215n)) ? 0 : 1)'
* A: 5 from 15, 10 from 55, 3 from 100, 0 in reset, 6 from 140, 9 from 180.
bea ea 0 V = 'v(mask) * (bad(v(A0), (on(15n,55n) || on(100n,131n) || on(180n,300n)) ? 1 : 0)
+ + bad(v(A1), (on(55n,131n) || on(140n,180n)) ? 1 : 0)
+ + bad(v(A2), (on(15n,55n) || on(140n,180n)) ? 1 : 0)
+ + bad(v(A3), (on(55n,100n) || on(180n,300n)) ? 1 : 0))'
* D: A5C3 from 15, 5A3C from 55, C33C from 120, 0 in reset, 5555 from 140,
* AAAA from 180. Before the reset the bits fall in four groups by their
* values in (A5C3, C33C): (1,0), (0,1), (1,1), (0,0); after it, by parity.
.func d10() '(on(15n,55n) ? 1 : 0)'
.func d01() '(on(55n,131n) ? 1 : 0)'
.func d11() '((on(15n,55n) || on(120n,131n)) ? 1 : 0)'
.func d00() '(on(55n,120n) ? 1 : 0)'
.func dev() '(on(140n,180n) ? 1 : 0)'
.func dod() '(on(180n,300n) ? 1 : 0)'
bed ed 0 V = 'v(mask) * (bad(v(D0),d10()+dev()) + bad(v(D1),d10()+dod()) + bad(v(D6),d10()+dev())
+ + bad(v(D7),d10()+dod()) + bad(v(D10),d10()+dev()) + bad(v(D13),d10()+dod())
+ + bad(v(D2),d01()+dev()) + bad(v(D3),d01()+dod()) + bad(v(D4),d01()+dev())
+ + bad(v(D5),d01()+dod()) + bad(v(D9),d01()+dod()) + bad(v(D14),d01()+dev())
+ + bad(v(D8),d11()+dev()) + bad(v(D15),d11()+dod()) + bad(v(D11),d00()+dod())
+ + bad(v(D12),d00()+dev()))'
* Wordlines: row 5 in 20..30 (W), 40..45 (R); row 10 in 60..70 (W), 80..85
* (R); row 3 in 105..110 (R), 125..131 (W); row 6 in 145..155 (W), 165..170
* (R); row 9 in 185..195 (W), 205..210 (R); every other row low throughout.
bewlr ewlr 0 V = 'v(mask) * (bad(v(xcore.wl5), (on(20n,30n) || on(40n,45n)) ? 1 : 0)
+ + bad(v(xcore.wl10), (on(60n,70n) || on(80n,85n)) ? 1 : 0)
+ + bad(v(xcore.wl3), (on(105n,110n) || on(125n,131n)) ? 1 : 0)
+ + bad(v(xcore.wl6), (on(145n,155n) || on(165n,170n)) ? 1 : 0)
+ + bad(v(xcore.wl9), (on(185n,195n) || on(205n,210n)) ? 1 : 0)
+ + bad(v(xcore.wl0),0) + bad(v(xcore.wl1),0) + bad(v(xcore.wl2),0) + bad(v(xcore.wl4),0) + bad(v(xcore.wl7),0)
+ + bad(v(xcore.wl8),0) + bad(v(xcore.wl11),0) + bad(v(xcore.wl12),0) + bad(v(xcore.wl13),0) + bad(v(xcore.wl14),0)
+ + bad(v(xcore.wl15),0))'
* Row BOOST: row 5 in 35..50, row 10 in 75..90, row 3 in 100..115, row 6 in
* 160..175, row 9 in 200..215.
bebr ebr 0 V = 'v(mask) * (bad(v(xcore.boost5), on(35n,50n) ? 1 : 0)
+ + bad(v(xcore.boost10), on(75n,90n) ? 1 : 0)
+ + bad(v(xcore.boost3), on(100n,115n) ? 1 : 0)
+ + bad(v(xcore.boost6), on(160n,175n) ? 1 : 0)
+ + bad(v(xcore.boost9), on(200n,215n) ? 1 : 0)
+ + bad(v(xcore.boost0),0) + bad(v(xcore.boost1),0) + bad(v(xcore.boost2),0) + bad(v(xcore.boost4),0)
+ + bad(v(xcore.boost7),0) + bad(v(xcore.boost8),0) + bad(v(xcore.boost11),0) + bad(v(xcore.boost12),0)
+ + bad(v(xcore.boost13),0) + bad(v(xcore.boost14),0) + bad(v(xcore.boost15),0))'

.save v(CLK) v(PRE_N) v(BOOST_EN) v(WL_EN) v(WR_EN) v(SAE) v(READY)
+ v(xcore.wl3) v(xcore.wl5) v(xcore.wl6) v(xcore.wl9) v(xcore.wl10) v(xcore.boost3) v(xcore.boost5) v(xcore.boost6) v(xcore.boost10)
+ v(epre) v(ebst) v(ewl) v(ewr) v(esae) v(erdy) v(ea) v(ed) v(ewlr) v(ebr)
+ i(vdds) i(vddc)

.tran 20p 212n 0 50p

* ---- level checks: time in error (s), each a check ---------------------------
.meas tran t_pre  INTEG v(epre) FROM=0 TO=212n
.meas tran t_bst  INTEG v(ebst) FROM=0 TO=212n
.meas tran t_wl   INTEG v(ewl)  FROM=0 TO=212n
.meas tran t_wr   INTEG v(ewr)  FROM=0 TO=212n
.meas tran t_sae  INTEG v(esae) FROM=0 TO=212n
.meas tran t_rdy  INTEG v(erdy) FROM=0 TO=212n
.meas tran t_a    INTEG v(ea)   FROM=0 TO=212n
.meas tran t_d    INTEG v(ed)   FROM=0 TO=212n
.meas tran t_wlr  INTEG v(ewlr) FROM=0 TO=212n
.meas tran t_br   INTEG v(ebr)  FROM=0 TO=212n
.meas tran level_errors param='(t_pre > 0) + (t_bst > 0) + (t_wl > 0) + (t_wr > 0) + (t_sae > 0)
+ + (t_rdy > 0) + (t_a > 0) + (t_d > 0) + (t_wlr > 0) + (t_br > 0)'

* ---- pairs, at the edges themselves --------------------------------------
* Thresholds: a wordline, WR_EN or SAE counts as on from 10% of VDD; the
* precharge as off only above 90% (PRE_N) and on again below 90%; a row's
* BOOST as done only above 90%.
.param lo = {0.1*vdd}
.param hi = {0.9*vdd}
* write at 15, row 5
.meas tran w1_pre_r WHEN v(PRE_N)=hi RISE=1 TD=15n
.meas tran w1_pre_f WHEN v(PRE_N)=hi FALL=1 TD=30n
.meas tran w1_wl_r  WHEN v(xcore.wl5)=lo RISE=1 TD=15n
.meas tran w1_wl_f  WHEN v(xcore.wl5)=lo FALL=1 TD=25n
.meas tran w1_wr_r  WHEN v(WR_EN)=lo RISE=1 TD=15n
.meas tran w1_wr_f  WHEN v(WR_EN)=lo FALL=1 TD=25n
* read at 35, row 5
.meas tran r1_pre_r WHEN v(PRE_N)=hi RISE=1 TD=35n
.meas tran r1_pre_f WHEN v(PRE_N)=hi FALL=1 TD=50n
.meas tran r1_wl_r  WHEN v(xcore.wl5)=lo RISE=1 TD=35n
.meas tran r1_wl_f  WHEN v(xcore.wl5)=lo FALL=1 TD=40n
.meas tran r1_bs_r  WHEN v(xcore.boost5)=hi RISE=1 TD=34n
.meas tran r1_bs_f  WHEN v(xcore.boost5)=hi FALL=1 TD=45n
.meas tran r1_sae_r WHEN v(SAE)=lo RISE=1 TD=40n
.meas tran r1_sae_f WHEN v(SAE)=lo FALL=1 TD=50n
* write at 55, row 10
.meas tran w2_pre_r WHEN v(PRE_N)=hi RISE=1 TD=55n
.meas tran w2_pre_f WHEN v(PRE_N)=hi FALL=1 TD=70n
.meas tran w2_wl_r  WHEN v(xcore.wl10)=lo RISE=1 TD=55n
.meas tran w2_wl_f  WHEN v(xcore.wl10)=lo FALL=1 TD=65n
.meas tran w2_wr_r  WHEN v(WR_EN)=lo RISE=1 TD=55n
.meas tran w2_wr_f  WHEN v(WR_EN)=lo FALL=1 TD=65n
* read at 75, row 10
.meas tran r2_pre_r WHEN v(PRE_N)=hi RISE=1 TD=75n
.meas tran r2_pre_f WHEN v(PRE_N)=hi FALL=1 TD=90n
.meas tran r2_wl_r  WHEN v(xcore.wl10)=lo RISE=1 TD=75n
.meas tran r2_wl_f  WHEN v(xcore.wl10)=lo FALL=1 TD=80n
.meas tran r2_bs_r  WHEN v(xcore.boost10)=hi RISE=1 TD=74n
.meas tran r2_bs_f  WHEN v(xcore.boost10)=hi FALL=1 TD=85n
.meas tran r2_sae_r WHEN v(SAE)=lo RISE=1 TD=80n
.meas tran r2_sae_f WHEN v(SAE)=lo FALL=1 TD=90n
* read at 100, row 3 (after an idle cycle)
.meas tran r3_pre_r WHEN v(PRE_N)=hi RISE=1 TD=100n
.meas tran r3_pre_f WHEN v(PRE_N)=hi FALL=1 TD=115n
.meas tran r3_wl_r  WHEN v(xcore.wl3)=lo RISE=1 TD=100n
.meas tran r3_wl_f  WHEN v(xcore.wl3)=lo FALL=1 TD=105n
.meas tran r3_bs_r  WHEN v(xcore.boost3)=hi RISE=1 TD=99n
.meas tran r3_bs_f  WHEN v(xcore.boost3)=hi FALL=1 TD=110n
.meas tran r3_sae_r WHEN v(SAE)=lo RISE=1 TD=105n
.meas tran r3_sae_f WHEN v(SAE)=lo FALL=1 TD=115n
* write at 120, row 3 (its end is cut by the reset: rising pairs only)
.meas tran w3_pre_r WHEN v(PRE_N)=hi RISE=1 TD=120n
.meas tran w3_wl_r  WHEN v(xcore.wl3)=lo RISE=1 TD=120n
.meas tran w3_wr_r  WHEN v(WR_EN)=lo RISE=1 TD=120n
* write at 140, row 6
.meas tran w4_pre_r WHEN v(PRE_N)=hi RISE=1 TD=140n
.meas tran w4_pre_f WHEN v(PRE_N)=hi FALL=1 TD=155n
.meas tran w4_wl_r  WHEN v(xcore.wl6)=lo RISE=1 TD=140n
.meas tran w4_wl_f  WHEN v(xcore.wl6)=lo FALL=1 TD=150n
.meas tran w4_wr_r  WHEN v(WR_EN)=lo RISE=1 TD=140n
.meas tran w4_wr_f  WHEN v(WR_EN)=lo FALL=1 TD=150n
* read at 160, row 6
.meas tran r4_pre_r WHEN v(PRE_N)=hi RISE=1 TD=160n
.meas tran r4_pre_f WHEN v(PRE_N)=hi FALL=1 TD=175n
.meas tran r4_wl_r  WHEN v(xcore.wl6)=lo RISE=1 TD=160n
.meas tran r4_wl_f  WHEN v(xcore.wl6)=lo FALL=1 TD=165n
.meas tran r4_bs_r  WHEN v(xcore.boost6)=hi RISE=1 TD=159n
.meas tran r4_bs_f  WHEN v(xcore.boost6)=hi FALL=1 TD=170n
.meas tran r4_sae_r WHEN v(SAE)=lo RISE=1 TD=165n
.meas tran r4_sae_f WHEN v(SAE)=lo FALL=1 TD=175n
* write at 180, row 9
.meas tran w5_pre_r WHEN v(PRE_N)=hi RISE=1 TD=180n
.meas tran w5_pre_f WHEN v(PRE_N)=hi FALL=1 TD=195n
.meas tran w5_wl_r  WHEN v(xcore.wl9)=lo RISE=1 TD=180n
.meas tran w5_wl_f  WHEN v(xcore.wl9)=lo FALL=1 TD=190n
.meas tran w5_wr_r  WHEN v(WR_EN)=lo RISE=1 TD=180n
.meas tran w5_wr_f  WHEN v(WR_EN)=lo FALL=1 TD=190n
* PRE_N high before WL rises; WL low before PRE_N falls; WR_EN only while
* the precharge is off; VROW (its BOOST) at VDD before WL rises; WL low
* before BOOST ends; SAE after WL falls; SAE low no later than PRE_N falls.
.meas tran pair_errors param='(w1_wl_r < w1_pre_r) + (w1_wl_f > w1_pre_f) + (w1_wr_r < w1_pre_r) + (w1_wr_f > w1_pre_f)
+ + (w2_wl_r < w2_pre_r) + (w2_wl_f > w2_pre_f) + (w2_wr_r < w2_pre_r) + (w2_wr_f > w2_pre_f)
+ + (w3_wl_r < w3_pre_r) + (w3_wr_r < w3_pre_r)
+ + (r1_wl_r < r1_pre_r) + (r1_wl_f > r1_pre_f) + (r1_wl_r < r1_bs_r) + (r1_wl_f > r1_bs_f) + (r1_sae_r < r1_wl_f) + (r1_sae_f > r1_pre_f)
+ + (r2_wl_r < r2_pre_r) + (r2_wl_f > r2_pre_f) + (r2_wl_r < r2_bs_r) + (r2_wl_f > r2_bs_f) + (r2_sae_r < r2_wl_f) + (r2_sae_f > r2_pre_f)
+ + (r3_wl_r < r3_pre_r) + (r3_wl_f > r3_pre_f) + (r3_wl_r < r3_bs_r) + (r3_wl_f > r3_bs_f) + (r3_sae_r < r3_wl_f) + (r3_sae_f > r3_pre_f)
+ + (w4_wl_r < w4_pre_r) + (w4_wl_f > w4_pre_f) + (w4_wr_r < w4_pre_r) + (w4_wr_f > w4_pre_f)
+ + (r4_wl_r < r4_pre_r) + (r4_wl_f > r4_pre_f) + (r4_wl_r < r4_bs_r) + (r4_wl_f > r4_bs_f) + (r4_sae_r < r4_wl_f) + (r4_sae_f > r4_pre_f)
+ + (w5_wl_r < w5_pre_r) + (w5_wl_f > w5_pre_f) + (w5_wr_r < w5_pre_r) + (w5_wr_f > w5_pre_f)'
* The tightest pair: the smallest of the differences above, in ns (the
* printed margin of the pair list; a negative value is a violation).
.meas tran pair_margin_ns param='1e9*min(min(min(min(min(min((w1_wl_r-w1_pre_r),(w1_pre_f-w1_wl_f)),min((w1_wr_r-w1_pre_r),(w1_pre_f-w1_wr_f))),
+ min(min((w2_wl_r-w2_pre_r),(w2_pre_f-w2_wl_f)),min((w2_wr_r-w2_pre_r),(w2_pre_f-w2_wr_f)))),min(min(min((w3_wl_r-w3_pre_r),
+ (w3_wr_r-w3_pre_r)),min((r1_wl_r-r1_pre_r),(r1_pre_f-r1_wl_f))),min(min((r1_wl_r-r1_bs_r),(r1_bs_f-r1_wl_f)),
+ min((r1_sae_r-r1_wl_f),(r1_pre_f-r1_sae_f))))),min(min(min(min((r2_wl_r-r2_pre_r),(r2_pre_f-r2_wl_f)),
+ min((r2_wl_r-r2_bs_r),(r2_bs_f-r2_wl_f))),min(min((r2_sae_r-r2_wl_f),(r2_pre_f-r2_sae_f)),min((r3_wl_r-r3_pre_r),
+ (r3_pre_f-r3_wl_f)))),min(min(min((r3_wl_r-r3_bs_r),(r3_bs_f-r3_wl_f)),min((r3_sae_r-r3_wl_f),(r3_pre_f-r3_sae_f))),
+ min(min((w4_wl_r-w4_pre_r),(w4_pre_f-w4_wl_f)),min((w4_wr_r-w4_pre_r),(w4_pre_f-w4_wr_f)))))),min(min(min(min((r4_wl_r-r4_pre_r),
+ (r4_pre_f-r4_wl_f)),min((r4_wl_r-r4_bs_r),(r4_bs_f-r4_wl_f))),min(min((r4_sae_r-r4_wl_f),(r4_pre_f-r4_sae_f)),
+ min((w5_wl_r-w5_pre_r),(w5_pre_f-w5_wl_f)))),min((w5_wr_r-w5_pre_r),(w5_pre_f-w5_wr_f))))'

* ---- the previous row's BOOST while a read loads a new address --------------
* The read at 100 moves from row 10 to row 3 as BOOST_EN rises; row 10's
* BOOST must stay low (10% of VDD).
.meas tran boost_glitch_v MAX v(xcore.boost10) FROM=99n TO=103n
.meas tran glitch_errors param='boost_glitch_v > lo'

.meas tran phase_errors param='level_errors + pair_errors + glitch_errors'
.meas tran phase_checks param='10 + 42 + 1'

* ---- edges: the slowest 10-90% edge of the controls, and a wordline -----------
.meas tran e_pre_r TRIG v(PRE_N)    VAL=lo RISE=1 TD=35n TARG v(PRE_N)    VAL=hi RISE=1 TD=35n
.meas tran e_pre_f TRIG v(PRE_N)    VAL=hi FALL=1 TD=50n TARG v(PRE_N)    VAL=lo FALL=1 TD=50n
.meas tran e_bst_r TRIG v(BOOST_EN) VAL=lo RISE=1 TD=34n TARG v(BOOST_EN) VAL=hi RISE=1 TD=34n
.meas tran e_bst_f TRIG v(BOOST_EN) VAL=hi FALL=1 TD=45n TARG v(BOOST_EN) VAL=lo FALL=1 TD=45n
.meas tran e_wl_r  TRIG v(WL_EN)    VAL=lo RISE=1 TD=35n TARG v(WL_EN)    VAL=hi RISE=1 TD=35n
.meas tran e_wl_f  TRIG v(WL_EN)    VAL=hi FALL=1 TD=40n TARG v(WL_EN)    VAL=lo FALL=1 TD=40n
.meas tran e_wr_r  TRIG v(WR_EN)    VAL=lo RISE=1 TD=55n TARG v(WR_EN)    VAL=hi RISE=1 TD=55n
.meas tran e_wr_f  TRIG v(WR_EN)    VAL=hi FALL=1 TD=65n TARG v(WR_EN)    VAL=lo FALL=1 TD=65n
.meas tran e_sae_r TRIG v(SAE)      VAL=lo RISE=1 TD=45n TARG v(SAE)      VAL=hi RISE=1 TD=45n
.meas tran e_sae_f TRIG v(SAE)      VAL=hi FALL=1 TD=50n TARG v(SAE)      VAL=lo FALL=1 TD=50n
.meas tran ctl_edge_ns param='1e9*max(max(max(max(e_pre_r,e_pre_f),max(e_bst_r,e_bst_f)),max(max(e_wl_r,e_wl_f),max(e_wr_r,e_wr_f))),max(e_sae_r,e_sae_f))'
.meas tran e_wlr_r TRIG v(xcore.wl5) VAL=lo RISE=1 TD=35n TARG v(xcore.wl5) VAL=hi RISE=1 TD=35n
.meas tran e_wlr_f TRIG v(xcore.wl5) VAL=hi FALL=1 TD=40n TARG v(xcore.wl5) VAL=lo FALL=1 TD=40n
.meas tran wl_edge_ns param='1e9*max(e_wlr_r,e_wlr_f)'

* ---- supply current over a read (160..180) and a write (180..200), with the
* inputs moving once per access ----------------------------------------------
.meas tran i_seq AVG i(vdds) FROM=160n TO=200n
.meas tran i_core AVG i(vddc) FROM=160n TO=200n
.meas tran seq_idd_ua param='-1e6*i_seq'
.meas tran core_idd_ua param='-1e6*i_core'
.end
