* korva-bank production confirmation: one die's core (va_gen, rowdec, the
* array with its row headers, 16 columns) writes and reads three of its rows
* at the macro's phase timing, at the trim code that the production procedure
* picked for that die.
*
* trim/production.py runs this deck once for each die (one fixed-seed
* mismatch sample). It adds, in the run's own deck: $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST, the SPICE levels (column, rowdec, va_gen, korva_core), the
* cells' starting state (benches/gen_cell_ic.py xcore checkerboard), and a
* .control section that first prints the delvto of every bitcell device of
* this very netlist, then lets the procedure pick the code and the rows from
* those shifts, sets them by alterparam and reset (the sample keeps its
* mismatch), prints the shifts again, and runs the transient below.
*
* Parameters (their defaults only serve a run by hand):
*   trim_code            the die's code, 0 to 15 (Va = 0.75 V + 10 mV x code)
*   row_a, row_b, row_c  the three rows under test, 0 to 15, one slot each
*
* Every cell starts at the checkerboard (bit c of word r is (r + c) mod 2),
* rows and Va at 0.75 V + 10 mV x trim_code. Twelve accesses of four 5 ns
* phases, access k starting at ts = 10 ns + k x 20 ns; slot s (0, 1, 2) is
* accesses 4s to 4s + 3 on its row R with starting word S:
*   write ~S (every cell of the row flips), read it, write S (every cell flips
*   back), read it.
* So each cell under test writes both ways and is read at both values, and the
* array ends where it started. Controls as korva_seq drives them (the phase
* table of the architecture): PRE_N high ts+2.5 to ts+17.5; reads: BOOST_EN
* ts to ts+15, WL_EN ts+5 to ts+10, SAE ts+12.5 to ts+17.5; writes: WL_EN and
* WR_EN ts+5 to ts+15. The address and the data change 4 ns before an access
* starts, after the last one's wordline and boost have ended.
*
* Every control comes through a kit inverter from a source with 100 ps edges
* (the source is the complement of its control); VREF through 5 kOhm; each
* DOUT drives a kit inverter; TRIM through kit inverters.

* ---- the die's code and rows under test
.param trim_code = 7
.param row_a = 0
.param row_b = 7
.param row_c = 15
.param trim_b0 = {trim_code - 2*floor(trim_code/2)}
.param trim_b1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b3 = {floor(trim_code/8)}
.param ra0 = {row_a - 2*floor(row_a/2)}
.param ra1 = {floor(row_a/2) - 2*floor(row_a/4)}
.param ra2 = {floor(row_a/4) - 2*floor(row_a/8)}
.param ra3 = {floor(row_a/8)}
.param rb0 = {row_b - 2*floor(row_b/2)}
.param rb1 = {floor(row_b/2) - 2*floor(row_b/4)}
.param rb2 = {floor(row_b/4) - 2*floor(row_b/8)}
.param rb3 = {floor(row_b/8)}
.param rc0 = {row_c - 2*floor(row_c/2)}
.param rc1 = {floor(row_c/2) - 2*floor(row_c/4)}
.param rc2 = {floor(row_c/4) - 2*floor(row_c/8)}
.param rc3 = {floor(row_c/8)}

* ---- supplies: the core's VDD, and the bench's own for its drivers and loads
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 5k

* ---- the core
xcore vref trim0 trim1 trim2 trim3 a0 a1 a2 a3
+ pre_n boost_en wl_en wr_en sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 korva_core

* ---- TRIM at the die's code
vntrim0 ntrim0 0 {vdd*(1-trim_b0)}
vntrim1 ntrim1 0 {vdd*(1-trim_b1)}
vntrim2 ntrim2 0 {vdd*(1-trim_b2)}
vntrim3 ntrim3 0 {vdd*(1-trim_b3)}
xit0 trim0 ntrim0 vdrv 0 sg13g2_inv_1
xit1 trim1 ntrim1 vdrv 0 sg13g2_inv_1
xit2 trim2 ntrim2 vdrv 0 sg13g2_inv_1
xit3 trim3 ntrim3 vdrv 0 sg13g2_inv_1

* ---- controls: one 40 ns period is a write (ts = 10 ns) and a read (ts = 30 ns)
vnpre npre 0 pulse({vdd} 0 12.5n 100p 100p 14.9n 20n)
vnboost nboost 0 pulse({vdd} 0 30n 100p 100p 14.9n 40n)
vnwl nwl 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 55n {vdd}) r=15n
vnwr nwr 0 pulse({vdd} 0 15n 100p 100p 9.9n 40n)
vnsae nsae 0 pulse({vdd} 0 42.5n 100p 100p 4.9n 40n)

* ---- the address: row_a, then row_b from 86 ns, row_c from 166 ns
vna0 na0 0 pwl(0 {vdd*(1-ra0)} 86n {vdd*(1-ra0)} 86.1n {vdd*(1-rb0)} 166n {vdd*(1-rb0)} 166.1n {vdd*(1-rc0)})
vna1 na1 0 pwl(0 {vdd*(1-ra1)} 86n {vdd*(1-ra1)} 86.1n {vdd*(1-rb1)} 166n {vdd*(1-rb1)} 166.1n {vdd*(1-rc1)})
vna2 na2 0 pwl(0 {vdd*(1-ra2)} 86n {vdd*(1-ra2)} 86.1n {vdd*(1-rb2)} 166n {vdd*(1-rb2)} 166.1n {vdd*(1-rc2)})
vna3 na3 0 pwl(0 {vdd*(1-ra3)} 86n {vdd*(1-ra3)} 86.1n {vdd*(1-rb3)} 166n {vdd*(1-rb3)} 166.1n {vdd*(1-rc3)})

* ---- the data: even columns take din_e, odd columns din_o. Row R's word S
* has bit c = (R + c) mod 2, so with p = R mod 2 the first write (~S) puts
* 1 - p on the even columns and p on the odd ones, the second write (S) the
* reverse; a slot's second write data stands from 36 ns into the slot.
vndine ndine 0 pwl(0 {vdd*ra0} 46n {vdd*ra0} 46.1n {vdd*(1-ra0)}
+ 86n {vdd*(1-ra0)} 86.1n {vdd*rb0} 126n {vdd*rb0} 126.1n {vdd*(1-rb0)}
+ 166n {vdd*(1-rb0)} 166.1n {vdd*rc0} 206n {vdd*rc0} 206.1n {vdd*(1-rc0)})
vndino ndino 0 pwl(0 {vdd*(1-ra0)} 46n {vdd*(1-ra0)} 46.1n {vdd*ra0}
+ 86n {vdd*ra0} 86.1n {vdd*(1-rb0)} 126n {vdd*(1-rb0)} 126.1n {vdd*rb0}
+ 166n {vdd*rb0} 166.1n {vdd*(1-rc0)} 206n {vdd*(1-rc0)} 206.1n {vdd*rc0})

* shared controls of 16 columns (about 40 to 60 fF each with their 20 fF of
* route) from larger kit inverters; the decoder's enables and the address
* (about 10 to 30 fF each) and each data line from smaller ones
xipre pre_n npre vdrv 0 sg13g2_inv_4
xisae sae nsae vdrv 0 sg13g2_inv_4
xiwr wr_en nwr vdrv 0 sg13g2_inv_4
xiwl wl_en nwl vdrv 0 sg13g2_inv_2
xibo boost_en nboost vdrv 0 sg13g2_inv_2
xia0 a0 na0 vdrv 0 sg13g2_inv_1
xia1 a1 na1 vdrv 0 sg13g2_inv_1
xia2 a2 na2 vdrv 0 sg13g2_inv_1
xia3 a3 na3 vdrv 0 sg13g2_inv_1
xid0 d0 ndine vdrv 0 sg13g2_inv_1
xid1 d1 ndino vdrv 0 sg13g2_inv_1
xid2 d2 ndine vdrv 0 sg13g2_inv_1
xid3 d3 ndino vdrv 0 sg13g2_inv_1
xid4 d4 ndine vdrv 0 sg13g2_inv_1
xid5 d5 ndino vdrv 0 sg13g2_inv_1
xid6 d6 ndine vdrv 0 sg13g2_inv_1
xid7 d7 ndino vdrv 0 sg13g2_inv_1
xid8 d8 ndine vdrv 0 sg13g2_inv_1
xid9 d9 ndino vdrv 0 sg13g2_inv_1
xid10 d10 ndine vdrv 0 sg13g2_inv_1
xid11 d11 ndino vdrv 0 sg13g2_inv_1
xid12 d12 ndine vdrv 0 sg13g2_inv_1
xid13 d13 ndino vdrv 0 sg13g2_inv_1
xid14 d14 ndine vdrv 0 sg13g2_inv_1
xid15 d15 ndino vdrv 0 sg13g2_inv_1

* ---- DOUT loads: the next stage's input
xl0 nc0 dout0 vdrv 0 sg13g2_inv_1
xl1 nc1 dout1 vdrv 0 sg13g2_inv_1
xl2 nc2 dout2 vdrv 0 sg13g2_inv_1
xl3 nc3 dout3 vdrv 0 sg13g2_inv_1
xl4 nc4 dout4 vdrv 0 sg13g2_inv_1
xl5 nc5 dout5 vdrv 0 sg13g2_inv_1
xl6 nc6 dout6 vdrv 0 sg13g2_inv_1
xl7 nc7 dout7 vdrv 0 sg13g2_inv_1
xl8 nc8 dout8 vdrv 0 sg13g2_inv_1
xl9 nc9 dout9 vdrv 0 sg13g2_inv_1
xl10 nc10 dout10 vdrv 0 sg13g2_inv_1
xl11 nc11 dout11 vdrv 0 sg13g2_inv_1
xl12 nc12 dout12 vdrv 0 sg13g2_inv_1
xl13 nc13 dout13 vdrv 0 sg13g2_inv_1
xl14 nc14 dout14 vdrv 0 sg13g2_inv_1
xl15 nc15 dout15 vdrv 0 sg13g2_inv_1

* ---- read-back of the code and rows that the run holds (bench instruments on
* nodes of their own, tied to nothing of the core)
vchk_code chk_code 0 {trim_code}
vchk_ra chk_ra 0 {row_a}
vchk_rb chk_rb 0 {row_b}
vchk_rc chk_rc 0 {row_c}
