* korva-bank column_check: the array and its 16 columns write a word on Va and
* read it back boosted, at the macro's phase timing (a block check of the
* array, row header and column; not a row of the specification).
*
* The array (256 cells, 16 row headers) with 16 columns on VA from va_gen at the
* corner's trim code. The row decoder is not part of this check: row 15 (the
* far row) gets its WL and BOOST from kit inverters, the other rows' WL and
* BOOST stay low. Every control comes through a kit inverter from a source with
* 100 ps edges; VREF through 5 kOhm; each DOUT drives a kit inverter.
*
* Cells start settled (.ic): rows 0 to 14 hold the checkerboard (bit c of word
* r is (r + c) mod 2), row 15 holds the inverse of P, where P has bit c = c mod 2.
* Four accesses of four 5 ns phases, starting at 10, 30, 50 and 70 ns:
*   write P to row 15, read it, write the inverse of P, read it.
* Per access (ts its start): PRE_N high ts+2.5 to ts+17.5; reads: BOOST ts to
* ts+15, WL ts+5 to ts+10, SAE ts+12.5 to ts+17.5; writes: WL and WR_EN ts+5 to
* ts+15. DIN is P until 30 ns, then its inverse.
*
* Prints: dout_errors (DOUT against the data at mid-P4 and at the end of each
* read, 64 checks); split_rd1_mv, split_rd2_mv (bitline split of columns 0 and
* 1 at SAE's 50% edge, the smaller of the two, for each read); dout_rd2_ns
* (SAE's 50% edge to the slower of DOUT0 rising and DOUT1 falling, second
* read); wr_low_mv (the falling bitline 1 ns after WR_EN's 50% edge, worse of
* columns 0 and 1, first write); pre_err_mv (|BL0 - VA| and |BLB1 - VA|, the
* worse, 4 ns after PRE_N's falling 50% edge that ends the first write);
* vrow_boost_mv (VDD - VROW15 at the end of P1 of the first read);
* vrow_return_mv (|VROW15 - VA| at the end of P4 of the first read);
* hold_errors (cells of rows 0, 7 and 14 that lost the checkerboard, 48 checks).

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
.include ../trim/codes.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 5k

* ---- va_gen at the corner's code
vntrim0 ntrim0 0 {vdd*(1-trim_b0)}
vntrim1 ntrim1 0 {vdd*(1-trim_b1)}
vntrim2 ntrim2 0 {vdd*(1-trim_b2)}
vntrim3 ntrim3 0 {vdd*(1-trim_b3)}
xit0 trim0 ntrim0 vdrv 0 sg13g2_inv_1
xit1 trim1 ntrim1 vdrv 0 sg13g2_inv_1
xit2 trim2 ntrim2 vdrv 0 sg13g2_inv_1
xit3 trim3 ntrim3 vdrv 0 sg13g2_inv_1
xva vref trim0 trim1 trim2 trim3 va vdd 0 va_gen

* ---- the array: row 15 driven, the other rows idle
xarr zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero wl15
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero boost15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ va vdd 0 array16x16

* ---- the columns: even columns take din_e, odd columns din_o
xcol0 pre_n sae wr_en din_e dout0 bl0 blb0 va vdd 0 column
xcol1 pre_n sae wr_en din_o dout1 bl1 blb1 va vdd 0 column
xcol2 pre_n sae wr_en din_e dout2 bl2 blb2 va vdd 0 column
xcol3 pre_n sae wr_en din_o dout3 bl3 blb3 va vdd 0 column
xcol4 pre_n sae wr_en din_e dout4 bl4 blb4 va vdd 0 column
xcol5 pre_n sae wr_en din_o dout5 bl5 blb5 va vdd 0 column
xcol6 pre_n sae wr_en din_e dout6 bl6 blb6 va vdd 0 column
xcol7 pre_n sae wr_en din_o dout7 bl7 blb7 va vdd 0 column
xcol8 pre_n sae wr_en din_e dout8 bl8 blb8 va vdd 0 column
xcol9 pre_n sae wr_en din_o dout9 bl9 blb9 va vdd 0 column
xcol10 pre_n sae wr_en din_e dout10 bl10 blb10 va vdd 0 column
xcol11 pre_n sae wr_en din_o dout11 bl11 blb11 va vdd 0 column
xcol12 pre_n sae wr_en din_e dout12 bl12 blb12 va vdd 0 column
xcol13 pre_n sae wr_en din_o dout13 bl13 blb13 va vdd 0 column
xcol14 pre_n sae wr_en din_e dout14 bl14 blb14 va vdd 0 column
xcol15 pre_n sae wr_en din_o dout15 bl15 blb15 va vdd 0 column

* ---- control sources, each the complement of its control (a kit inverter turns it)
vnpre npre 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0 27.5n 0 27.6n {vdd} 32.5n {vdd} 32.6n 0
+ 47.5n 0 47.6n {vdd} 52.5n {vdd} 52.6n 0 67.5n 0 67.6n {vdd} 72.5n {vdd} 72.6n 0 87.5n 0 87.6n {vdd})
vnboost nboost 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 45n 0 45.1n {vdd} 70n {vdd} 70.1n 0 85n 0 85.1n {vdd})
vnwl nwl 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd}
+ 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd})
vnwr nwr 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd})
vnsae nsae 0 pwl(0 {vdd} 42.5n {vdd} 42.6n 0 47.5n 0 47.6n {vdd} 82.5n {vdd} 82.6n 0 87.5n 0 87.6n {vdd})
vndine ndine 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vndino ndino 0 pwl(0 0 30n 0 30.1n {vdd})
vhigh high 0 {vdd}
* shared controls of 16 columns (about 40 to 60 fF each) and the wordline
* (about 35 fF) from larger kit inverters
xipre pre_n npre vdrv 0 sg13g2_inv_4
xisae sae nsae vdrv 0 sg13g2_inv_4
xiwr wr_en nwr vdrv 0 sg13g2_inv_4
xiwl wl15 nwl vdrv 0 sg13g2_inv_4
xibo boost15 nboost vdrv 0 sg13g2_inv_1
xide din_e ndine vdrv 0 sg13g2_inv_2
xido din_o ndino vdrv 0 sg13g2_inv_2
xizero zero high vdrv 0 sg13g2_inv_4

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

* ---- settled start: rows 0 to 14 checkerboard, row 15 the inverse of P
.ic v(xarr.q_0_0)=0 v(xarr.qb_0_0)=0.82 v(xarr.q_0_1)=0.82 v(xarr.qb_0_1)=0 v(xarr.q_0_2)=0 v(xarr.qb_0_2)=0.82 v(xarr.q_0_3)=0.82 v(xarr.qb_0_3)=0 v(xarr.q_0_4)=0 v(xarr.qb_0_4)=0.82 v(xarr.q_0_5)=0.82 v(xarr.qb_0_5)=0 v(xarr.q_0_6)=0 v(xarr.qb_0_6)=0.82 v(xarr.q_0_7)=0.82 v(xarr.qb_0_7)=0
.ic v(xarr.q_0_8)=0 v(xarr.qb_0_8)=0.82 v(xarr.q_0_9)=0.82 v(xarr.qb_0_9)=0 v(xarr.q_0_10)=0 v(xarr.qb_0_10)=0.82 v(xarr.q_0_11)=0.82 v(xarr.qb_0_11)=0 v(xarr.q_0_12)=0 v(xarr.qb_0_12)=0.82 v(xarr.q_0_13)=0.82 v(xarr.qb_0_13)=0 v(xarr.q_0_14)=0 v(xarr.qb_0_14)=0.82 v(xarr.q_0_15)=0.82 v(xarr.qb_0_15)=0
.ic v(xarr.q_1_0)=0.82 v(xarr.qb_1_0)=0 v(xarr.q_1_1)=0 v(xarr.qb_1_1)=0.82 v(xarr.q_1_2)=0.82 v(xarr.qb_1_2)=0 v(xarr.q_1_3)=0 v(xarr.qb_1_3)=0.82 v(xarr.q_1_4)=0.82 v(xarr.qb_1_4)=0 v(xarr.q_1_5)=0 v(xarr.qb_1_5)=0.82 v(xarr.q_1_6)=0.82 v(xarr.qb_1_6)=0 v(xarr.q_1_7)=0 v(xarr.qb_1_7)=0.82
.ic v(xarr.q_1_8)=0.82 v(xarr.qb_1_8)=0 v(xarr.q_1_9)=0 v(xarr.qb_1_9)=0.82 v(xarr.q_1_10)=0.82 v(xarr.qb_1_10)=0 v(xarr.q_1_11)=0 v(xarr.qb_1_11)=0.82 v(xarr.q_1_12)=0.82 v(xarr.qb_1_12)=0 v(xarr.q_1_13)=0 v(xarr.qb_1_13)=0.82 v(xarr.q_1_14)=0.82 v(xarr.qb_1_14)=0 v(xarr.q_1_15)=0 v(xarr.qb_1_15)=0.82
.ic v(xarr.q_2_0)=0 v(xarr.qb_2_0)=0.82 v(xarr.q_2_1)=0.82 v(xarr.qb_2_1)=0 v(xarr.q_2_2)=0 v(xarr.qb_2_2)=0.82 v(xarr.q_2_3)=0.82 v(xarr.qb_2_3)=0 v(xarr.q_2_4)=0 v(xarr.qb_2_4)=0.82 v(xarr.q_2_5)=0.82 v(xarr.qb_2_5)=0 v(xarr.q_2_6)=0 v(xarr.qb_2_6)=0.82 v(xarr.q_2_7)=0.82 v(xarr.qb_2_7)=0
.ic v(xarr.q_2_8)=0 v(xarr.qb_2_8)=0.82 v(xarr.q_2_9)=0.82 v(xarr.qb_2_9)=0 v(xarr.q_2_10)=0 v(xarr.qb_2_10)=0.82 v(xarr.q_2_11)=0.82 v(xarr.qb_2_11)=0 v(xarr.q_2_12)=0 v(xarr.qb_2_12)=0.82 v(xarr.q_2_13)=0.82 v(xarr.qb_2_13)=0 v(xarr.q_2_14)=0 v(xarr.qb_2_14)=0.82 v(xarr.q_2_15)=0.82 v(xarr.qb_2_15)=0
.ic v(xarr.q_3_0)=0.82 v(xarr.qb_3_0)=0 v(xarr.q_3_1)=0 v(xarr.qb_3_1)=0.82 v(xarr.q_3_2)=0.82 v(xarr.qb_3_2)=0 v(xarr.q_3_3)=0 v(xarr.qb_3_3)=0.82 v(xarr.q_3_4)=0.82 v(xarr.qb_3_4)=0 v(xarr.q_3_5)=0 v(xarr.qb_3_5)=0.82 v(xarr.q_3_6)=0.82 v(xarr.qb_3_6)=0 v(xarr.q_3_7)=0 v(xarr.qb_3_7)=0.82
.ic v(xarr.q_3_8)=0.82 v(xarr.qb_3_8)=0 v(xarr.q_3_9)=0 v(xarr.qb_3_9)=0.82 v(xarr.q_3_10)=0.82 v(xarr.qb_3_10)=0 v(xarr.q_3_11)=0 v(xarr.qb_3_11)=0.82 v(xarr.q_3_12)=0.82 v(xarr.qb_3_12)=0 v(xarr.q_3_13)=0 v(xarr.qb_3_13)=0.82 v(xarr.q_3_14)=0.82 v(xarr.qb_3_14)=0 v(xarr.q_3_15)=0 v(xarr.qb_3_15)=0.82
.ic v(xarr.q_4_0)=0 v(xarr.qb_4_0)=0.82 v(xarr.q_4_1)=0.82 v(xarr.qb_4_1)=0 v(xarr.q_4_2)=0 v(xarr.qb_4_2)=0.82 v(xarr.q_4_3)=0.82 v(xarr.qb_4_3)=0 v(xarr.q_4_4)=0 v(xarr.qb_4_4)=0.82 v(xarr.q_4_5)=0.82 v(xarr.qb_4_5)=0 v(xarr.q_4_6)=0 v(xarr.qb_4_6)=0.82 v(xarr.q_4_7)=0.82 v(xarr.qb_4_7)=0
.ic v(xarr.q_4_8)=0 v(xarr.qb_4_8)=0.82 v(xarr.q_4_9)=0.82 v(xarr.qb_4_9)=0 v(xarr.q_4_10)=0 v(xarr.qb_4_10)=0.82 v(xarr.q_4_11)=0.82 v(xarr.qb_4_11)=0 v(xarr.q_4_12)=0 v(xarr.qb_4_12)=0.82 v(xarr.q_4_13)=0.82 v(xarr.qb_4_13)=0 v(xarr.q_4_14)=0 v(xarr.qb_4_14)=0.82 v(xarr.q_4_15)=0.82 v(xarr.qb_4_15)=0
.ic v(xarr.q_5_0)=0.82 v(xarr.qb_5_0)=0 v(xarr.q_5_1)=0 v(xarr.qb_5_1)=0.82 v(xarr.q_5_2)=0.82 v(xarr.qb_5_2)=0 v(xarr.q_5_3)=0 v(xarr.qb_5_3)=0.82 v(xarr.q_5_4)=0.82 v(xarr.qb_5_4)=0 v(xarr.q_5_5)=0 v(xarr.qb_5_5)=0.82 v(xarr.q_5_6)=0.82 v(xarr.qb_5_6)=0 v(xarr.q_5_7)=0 v(xarr.qb_5_7)=0.82
.ic v(xarr.q_5_8)=0.82 v(xarr.qb_5_8)=0 v(xarr.q_5_9)=0 v(xarr.qb_5_9)=0.82 v(xarr.q_5_10)=0.82 v(xarr.qb_5_10)=0 v(xarr.q_5_11)=0 v(xarr.qb_5_11)=0.82 v(xarr.q_5_12)=0.82 v(xarr.qb_5_12)=0 v(xarr.q_5_13)=0 v(xarr.qb_5_13)=0.82 v(xarr.q_5_14)=0.82 v(xarr.qb_5_14)=0 v(xarr.q_5_15)=0 v(xarr.qb_5_15)=0.82
.ic v(xarr.q_6_0)=0 v(xarr.qb_6_0)=0.82 v(xarr.q_6_1)=0.82 v(xarr.qb_6_1)=0 v(xarr.q_6_2)=0 v(xarr.qb_6_2)=0.82 v(xarr.q_6_3)=0.82 v(xarr.qb_6_3)=0 v(xarr.q_6_4)=0 v(xarr.qb_6_4)=0.82 v(xarr.q_6_5)=0.82 v(xarr.qb_6_5)=0 v(xarr.q_6_6)=0 v(xarr.qb_6_6)=0.82 v(xarr.q_6_7)=0.82 v(xarr.qb_6_7)=0
.ic v(xarr.q_6_8)=0 v(xarr.qb_6_8)=0.82 v(xarr.q_6_9)=0.82 v(xarr.qb_6_9)=0 v(xarr.q_6_10)=0 v(xarr.qb_6_10)=0.82 v(xarr.q_6_11)=0.82 v(xarr.qb_6_11)=0 v(xarr.q_6_12)=0 v(xarr.qb_6_12)=0.82 v(xarr.q_6_13)=0.82 v(xarr.qb_6_13)=0 v(xarr.q_6_14)=0 v(xarr.qb_6_14)=0.82 v(xarr.q_6_15)=0.82 v(xarr.qb_6_15)=0
.ic v(xarr.q_7_0)=0.82 v(xarr.qb_7_0)=0 v(xarr.q_7_1)=0 v(xarr.qb_7_1)=0.82 v(xarr.q_7_2)=0.82 v(xarr.qb_7_2)=0 v(xarr.q_7_3)=0 v(xarr.qb_7_3)=0.82 v(xarr.q_7_4)=0.82 v(xarr.qb_7_4)=0 v(xarr.q_7_5)=0 v(xarr.qb_7_5)=0.82 v(xarr.q_7_6)=0.82 v(xarr.qb_7_6)=0 v(xarr.q_7_7)=0 v(xarr.qb_7_7)=0.82
.ic v(xarr.q_7_8)=0.82 v(xarr.qb_7_8)=0 v(xarr.q_7_9)=0 v(xarr.qb_7_9)=0.82 v(xarr.q_7_10)=0.82 v(xarr.qb_7_10)=0 v(xarr.q_7_11)=0 v(xarr.qb_7_11)=0.82 v(xarr.q_7_12)=0.82 v(xarr.qb_7_12)=0 v(xarr.q_7_13)=0 v(xarr.qb_7_13)=0.82 v(xarr.q_7_14)=0.82 v(xarr.qb_7_14)=0 v(xarr.q_7_15)=0 v(xarr.qb_7_15)=0.82
.ic v(xarr.q_8_0)=0 v(xarr.qb_8_0)=0.82 v(xarr.q_8_1)=0.82 v(xarr.qb_8_1)=0 v(xarr.q_8_2)=0 v(xarr.qb_8_2)=0.82 v(xarr.q_8_3)=0.82 v(xarr.qb_8_3)=0 v(xarr.q_8_4)=0 v(xarr.qb_8_4)=0.82 v(xarr.q_8_5)=0.82 v(xarr.qb_8_5)=0 v(xarr.q_8_6)=0 v(xarr.qb_8_6)=0.82 v(xarr.q_8_7)=0.82 v(xarr.qb_8_7)=0
.ic v(xarr.q_8_8)=0 v(xarr.qb_8_8)=0.82 v(xarr.q_8_9)=0.82 v(xarr.qb_8_9)=0 v(xarr.q_8_10)=0 v(xarr.qb_8_10)=0.82 v(xarr.q_8_11)=0.82 v(xarr.qb_8_11)=0 v(xarr.q_8_12)=0 v(xarr.qb_8_12)=0.82 v(xarr.q_8_13)=0.82 v(xarr.qb_8_13)=0 v(xarr.q_8_14)=0 v(xarr.qb_8_14)=0.82 v(xarr.q_8_15)=0.82 v(xarr.qb_8_15)=0
.ic v(xarr.q_9_0)=0.82 v(xarr.qb_9_0)=0 v(xarr.q_9_1)=0 v(xarr.qb_9_1)=0.82 v(xarr.q_9_2)=0.82 v(xarr.qb_9_2)=0 v(xarr.q_9_3)=0 v(xarr.qb_9_3)=0.82 v(xarr.q_9_4)=0.82 v(xarr.qb_9_4)=0 v(xarr.q_9_5)=0 v(xarr.qb_9_5)=0.82 v(xarr.q_9_6)=0.82 v(xarr.qb_9_6)=0 v(xarr.q_9_7)=0 v(xarr.qb_9_7)=0.82
.ic v(xarr.q_9_8)=0.82 v(xarr.qb_9_8)=0 v(xarr.q_9_9)=0 v(xarr.qb_9_9)=0.82 v(xarr.q_9_10)=0.82 v(xarr.qb_9_10)=0 v(xarr.q_9_11)=0 v(xarr.qb_9_11)=0.82 v(xarr.q_9_12)=0.82 v(xarr.qb_9_12)=0 v(xarr.q_9_13)=0 v(xarr.qb_9_13)=0.82 v(xarr.q_9_14)=0.82 v(xarr.qb_9_14)=0 v(xarr.q_9_15)=0 v(xarr.qb_9_15)=0.82
.ic v(xarr.q_10_0)=0 v(xarr.qb_10_0)=0.82 v(xarr.q_10_1)=0.82 v(xarr.qb_10_1)=0 v(xarr.q_10_2)=0 v(xarr.qb_10_2)=0.82 v(xarr.q_10_3)=0.82 v(xarr.qb_10_3)=0 v(xarr.q_10_4)=0 v(xarr.qb_10_4)=0.82 v(xarr.q_10_5)=0.82 v(xarr.qb_10_5)=0 v(xarr.q_10_6)=0 v(xarr.qb_10_6)=0.82 v(xarr.q_10_7)=0.82 v(xarr.qb_10_7)=0
.ic v(xarr.q_10_8)=0 v(xarr.qb_10_8)=0.82 v(xarr.q_10_9)=0.82 v(xarr.qb_10_9)=0 v(xarr.q_10_10)=0 v(xarr.qb_10_10)=0.82 v(xarr.q_10_11)=0.82 v(xarr.qb_10_11)=0 v(xarr.q_10_12)=0 v(xarr.qb_10_12)=0.82 v(xarr.q_10_13)=0.82 v(xarr.qb_10_13)=0 v(xarr.q_10_14)=0 v(xarr.qb_10_14)=0.82 v(xarr.q_10_15)=0.82 v(xarr.qb_10_15)=0
.ic v(xarr.q_11_0)=0.82 v(xarr.qb_11_0)=0 v(xarr.q_11_1)=0 v(xarr.qb_11_1)=0.82 v(xarr.q_11_2)=0.82 v(xarr.qb_11_2)=0 v(xarr.q_11_3)=0 v(xarr.qb_11_3)=0.82 v(xarr.q_11_4)=0.82 v(xarr.qb_11_4)=0 v(xarr.q_11_5)=0 v(xarr.qb_11_5)=0.82 v(xarr.q_11_6)=0.82 v(xarr.qb_11_6)=0 v(xarr.q_11_7)=0 v(xarr.qb_11_7)=0.82
.ic v(xarr.q_11_8)=0.82 v(xarr.qb_11_8)=0 v(xarr.q_11_9)=0 v(xarr.qb_11_9)=0.82 v(xarr.q_11_10)=0.82 v(xarr.qb_11_10)=0 v(xarr.q_11_11)=0 v(xarr.qb_11_11)=0.82 v(xarr.q_11_12)=0.82 v(xarr.qb_11_12)=0 v(xarr.q_11_13)=0 v(xarr.qb_11_13)=0.82 v(xarr.q_11_14)=0.82 v(xarr.qb_11_14)=0 v(xarr.q_11_15)=0 v(xarr.qb_11_15)=0.82
.ic v(xarr.q_12_0)=0 v(xarr.qb_12_0)=0.82 v(xarr.q_12_1)=0.82 v(xarr.qb_12_1)=0 v(xarr.q_12_2)=0 v(xarr.qb_12_2)=0.82 v(xarr.q_12_3)=0.82 v(xarr.qb_12_3)=0 v(xarr.q_12_4)=0 v(xarr.qb_12_4)=0.82 v(xarr.q_12_5)=0.82 v(xarr.qb_12_5)=0 v(xarr.q_12_6)=0 v(xarr.qb_12_6)=0.82 v(xarr.q_12_7)=0.82 v(xarr.qb_12_7)=0
.ic v(xarr.q_12_8)=0 v(xarr.qb_12_8)=0.82 v(xarr.q_12_9)=0.82 v(xarr.qb_12_9)=0 v(xarr.q_12_10)=0 v(xarr.qb_12_10)=0.82 v(xarr.q_12_11)=0.82 v(xarr.qb_12_11)=0 v(xarr.q_12_12)=0 v(xarr.qb_12_12)=0.82 v(xarr.q_12_13)=0.82 v(xarr.qb_12_13)=0 v(xarr.q_12_14)=0 v(xarr.qb_12_14)=0.82 v(xarr.q_12_15)=0.82 v(xarr.qb_12_15)=0
.ic v(xarr.q_13_0)=0.82 v(xarr.qb_13_0)=0 v(xarr.q_13_1)=0 v(xarr.qb_13_1)=0.82 v(xarr.q_13_2)=0.82 v(xarr.qb_13_2)=0 v(xarr.q_13_3)=0 v(xarr.qb_13_3)=0.82 v(xarr.q_13_4)=0.82 v(xarr.qb_13_4)=0 v(xarr.q_13_5)=0 v(xarr.qb_13_5)=0.82 v(xarr.q_13_6)=0.82 v(xarr.qb_13_6)=0 v(xarr.q_13_7)=0 v(xarr.qb_13_7)=0.82
.ic v(xarr.q_13_8)=0.82 v(xarr.qb_13_8)=0 v(xarr.q_13_9)=0 v(xarr.qb_13_9)=0.82 v(xarr.q_13_10)=0.82 v(xarr.qb_13_10)=0 v(xarr.q_13_11)=0 v(xarr.qb_13_11)=0.82 v(xarr.q_13_12)=0.82 v(xarr.qb_13_12)=0 v(xarr.q_13_13)=0 v(xarr.qb_13_13)=0.82 v(xarr.q_13_14)=0.82 v(xarr.qb_13_14)=0 v(xarr.q_13_15)=0 v(xarr.qb_13_15)=0.82
.ic v(xarr.q_14_0)=0 v(xarr.qb_14_0)=0.82 v(xarr.q_14_1)=0.82 v(xarr.qb_14_1)=0 v(xarr.q_14_2)=0 v(xarr.qb_14_2)=0.82 v(xarr.q_14_3)=0.82 v(xarr.qb_14_3)=0 v(xarr.q_14_4)=0 v(xarr.qb_14_4)=0.82 v(xarr.q_14_5)=0.82 v(xarr.qb_14_5)=0 v(xarr.q_14_6)=0 v(xarr.qb_14_6)=0.82 v(xarr.q_14_7)=0.82 v(xarr.qb_14_7)=0
.ic v(xarr.q_14_8)=0 v(xarr.qb_14_8)=0.82 v(xarr.q_14_9)=0.82 v(xarr.qb_14_9)=0 v(xarr.q_14_10)=0 v(xarr.qb_14_10)=0.82 v(xarr.q_14_11)=0.82 v(xarr.qb_14_11)=0 v(xarr.q_14_12)=0 v(xarr.qb_14_12)=0.82 v(xarr.q_14_13)=0.82 v(xarr.qb_14_13)=0 v(xarr.q_14_14)=0 v(xarr.qb_14_14)=0.82 v(xarr.q_14_15)=0.82 v(xarr.qb_14_15)=0
.ic v(xarr.q_15_0)=0.82 v(xarr.qb_15_0)=0 v(xarr.q_15_1)=0 v(xarr.qb_15_1)=0.82 v(xarr.q_15_2)=0.82 v(xarr.qb_15_2)=0 v(xarr.q_15_3)=0 v(xarr.qb_15_3)=0.82 v(xarr.q_15_4)=0.82 v(xarr.qb_15_4)=0 v(xarr.q_15_5)=0 v(xarr.qb_15_5)=0.82 v(xarr.q_15_6)=0.82 v(xarr.qb_15_6)=0 v(xarr.q_15_7)=0 v(xarr.qb_15_7)=0.82
.ic v(xarr.q_15_8)=0.82 v(xarr.qb_15_8)=0 v(xarr.q_15_9)=0 v(xarr.qb_15_9)=0.82 v(xarr.q_15_10)=0.82 v(xarr.qb_15_10)=0 v(xarr.q_15_11)=0 v(xarr.qb_15_11)=0.82 v(xarr.q_15_12)=0.82 v(xarr.qb_15_12)=0 v(xarr.q_15_13)=0 v(xarr.qb_15_13)=0.82 v(xarr.q_15_14)=0.82 v(xarr.qb_15_14)=0 v(xarr.q_15_15)=0 v(xarr.qb_15_15)=0.82

.save v(vdd) v(bl0) v(blb0) v(bl1) v(blb1) v(va) v(xarr.vrow_15) v(pre_n) v(sae) v(wr_en)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xarr.q_0_0) v(xarr.q_0_1) v(xarr.q_0_2) v(xarr.q_0_3) v(xarr.q_0_4) v(xarr.q_0_5) v(xarr.q_0_6) v(xarr.q_0_7)
+ v(xarr.q_0_8) v(xarr.q_0_9) v(xarr.q_0_10) v(xarr.q_0_11) v(xarr.q_0_12) v(xarr.q_0_13) v(xarr.q_0_14) v(xarr.q_0_15)
+ v(xarr.q_7_0) v(xarr.q_7_1) v(xarr.q_7_2) v(xarr.q_7_3) v(xarr.q_7_4) v(xarr.q_7_5) v(xarr.q_7_6) v(xarr.q_7_7)
+ v(xarr.q_7_8) v(xarr.q_7_9) v(xarr.q_7_10) v(xarr.q_7_11) v(xarr.q_7_12) v(xarr.q_7_13) v(xarr.q_7_14) v(xarr.q_7_15)
+ v(xarr.q_14_0) v(xarr.q_14_1) v(xarr.q_14_2) v(xarr.q_14_3) v(xarr.q_14_4) v(xarr.q_14_5) v(xarr.q_14_6) v(xarr.q_14_7)
+ v(xarr.q_14_8) v(xarr.q_14_9) v(xarr.q_14_10) v(xarr.q_14_11) v(xarr.q_14_12) v(xarr.q_14_13) v(xarr.q_14_14) v(xarr.q_14_15)
+ v(xarr.q_15_0) v(xarr.q_15_1) v(xarr.qb_15_0) v(xarr.qb_15_1)
.tran 0.05n 95n

.control
run
let half = v(vdd)[0] / 2
set half = "$&half"
* first write: the falling bitline 1 ns after WR_EN (50% near 15.1 ns), and the
* bitlines 4 ns after PRE_N falls (50% near 27.6 ns)
meas tran t_wr when v(wr_en)=$half rise=1
meas tran t_pre when v(pre_n)=$half fall=1
meas tran wr_bl0 find v(bl0) at=16.1n
meas tran wr_blb1 find v(blb1) at=16.1n
meas tran pre_bl0 find v(bl0) at=31.6n
meas tran pre_blb1 find v(blb1) at=31.6n
meas tran pre_va find v(va) at=31.6n
* first read: the row supply at the end of P1 and of P4
meas tran b_vrow find v(xarr.vrow_15) at=35n
meas tran r_vrow find v(xarr.vrow_15) at=50n
meas tran r_va find v(va) at=50n
* the splits at SAE's 50% edge: read 1 holds P (column 0 Q = 0, column 1 Q = 1)
meas tran s1_bl0 find v(bl0) when v(sae)=$half rise=1
meas tran s1_blb0 find v(blb0) when v(sae)=$half rise=1
meas tran s1_bl1 find v(bl1) when v(sae)=$half rise=1
meas tran s1_blb1 find v(blb1) when v(sae)=$half rise=1
meas tran s2_bl0 find v(bl0) when v(sae)=$half rise=2
meas tran s2_blb0 find v(blb0) when v(sae)=$half rise=2
meas tran s2_bl1 find v(bl1) when v(sae)=$half rise=2
meas tran s2_blb1 find v(blb1) when v(sae)=$half rise=2
* DOUT timing, second read: DOUT0 rises, DOUT1 falls
meas tran t_sae2 when v(sae)=$half rise=2
meas tran t_d0 when v(dout0)=$half rise=1 td=82n
meas tran t_d1 when v(dout1)=$half fall=1 td=82n
meas tran va_v find v(va) at=9n
let wr_low_mv = 1000 * max(wr_bl0, wr_blb1)
let pre_err_mv = 1000 * max(abs(pre_bl0 - pre_va), abs(pre_blb1 - pre_va))
let vrow_boost_mv = 1000 * (2 * half - b_vrow)
let vrow_return_mv = 1000 * abs(r_vrow - r_va)
let split_rd1_mv = 1000 * min(s1_blb0 - s1_bl0, s1_bl1 - s1_blb1)
let split_rd2_mv = 1000 * min(s2_bl0 - s2_blb0, s2_blb1 - s2_bl1)
let dout_rd2_ns = 1e9 * (max(t_d0, t_d1) - t_sae2)
let t_wr_ns = 1e9 * t_wr
let t_pre_ns = 1e9 * t_pre
let va_mv = 1000 * va_v
* DOUT against the data: read 1 holds P (even bits 0, odd bits 1), read 2 its inverse
let dout_errors = 0
foreach c 0 2 4 6 8 10 12 14
  meas tran chk find v(dout$c) at=47.5n
  let dout_errors = dout_errors + (chk gt half)
  meas tran chk find v(dout$c) at=49.9n
  let dout_errors = dout_errors + (chk gt half)
  meas tran chk find v(dout$c) at=87.5n
  let dout_errors = dout_errors + (chk lt half)
  meas tran chk find v(dout$c) at=94.9n
  let dout_errors = dout_errors + (chk lt half)
end
foreach c 1 3 5 7 9 11 13 15
  meas tran chk find v(dout$c) at=47.5n
  let dout_errors = dout_errors + (chk lt half)
  meas tran chk find v(dout$c) at=49.9n
  let dout_errors = dout_errors + (chk lt half)
  meas tran chk find v(dout$c) at=87.5n
  let dout_errors = dout_errors + (chk gt half)
  meas tran chk find v(dout$c) at=94.9n
  let dout_errors = dout_errors + (chk gt half)
end
* idle rows keep the checkerboard: bit c of word r is (r + c) mod 2
let hold_errors = 0
foreach r 0 14
  foreach c 0 2 4 6 8 10 12 14
    meas tran chk find v(xarr.q_{$r}_$c) at=94.9n
    let hold_errors = hold_errors + (chk gt half)
  end
  foreach c 1 3 5 7 9 11 13 15
    meas tran chk find v(xarr.q_{$r}_$c) at=94.9n
    let hold_errors = hold_errors + (chk lt half)
  end
end
foreach c 0 2 4 6 8 10 12 14
  meas tran chk find v(xarr.q_7_$c) at=94.9n
  let hold_errors = hold_errors + (chk lt half)
end
foreach c 1 3 5 7 9 11 13 15
  meas tran chk find v(xarr.q_7_$c) at=94.9n
  let hold_errors = hold_errors + (chk gt half)
end
echo "dout_errors = $&dout_errors"
echo "hold_errors = $&hold_errors"
echo "wr_low_mv = $&wr_low_mv"
echo "pre_err_mv = $&pre_err_mv"
echo "vrow_boost_mv = $&vrow_boost_mv"
echo "vrow_return_mv = $&vrow_return_mv"
echo "split_rd1_mv = $&split_rd1_mv"
echo "split_rd2_mv = $&split_rd2_mv"
echo "dout_rd2_ns = $&dout_rd2_ns"
echo "t_wr_ns = $&t_wr_ns"
echo "t_pre_ns = $&t_pre_ns"
echo "va_mv = $&va_mv"
.endc
