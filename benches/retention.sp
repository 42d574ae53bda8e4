* korva-bank retention: the idle array retaining a checkerboard on Va, fed by
* va_gen, and the current that it draws.
*
* The core's blocks are placed as korva_core places them (va_gen, rowdec,
* array16x16, 16 columns), idle: precharge on (PRE_N low), WL_EN, BOOST_EN,
* WR_EN and SAE low. Two 0 V ammeters, part of the bench only:
*   vmva   between va_gen's output and the Va net of the array and the columns,
*          so that it carries what the cells, the row headers' Va side and the
*          32 bitlines (held at Va by the precharge devices, each leaking into
*          the 0-side access device of its cells) draw from Va;
*   vdda   the array's VDD (n-wells and the row headers' VDD side).
* leak_ua = current into the array from VDD + current from Va into the array
* and bitlines, the Va part counted only where it flows into the array
* (current that the array pushes back into Va is not subtracted).
* Also printed: each part, and the columns' and decoder's own VDD current
* (periphery_ua), which the specification's row does not count.
* Means over 100 ns of a transient that starts settled (.ic on the cells).

.include ../build/xschem/bitcell.spice
.include ../build/xschem/rowhdr.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/senseamp.spice
.include ../build/xschem/wrdrv.spice
.include ../build/xschem/predec.spice
.include ../build/xschem/wldrv.spice
.include ../build/xschem/va_string.spice
.include ../build/xschem/va_ota.spice
.include ../build/xschem/va_res.spice
.include ../array/array16x16.spice
.include ../spice/column.spice
.include ../spice/rowdec.spice
.include ../spice/va_gen.spice
.include ../trim/codes.spice
.include ../build/ic/retention_ic.spice

vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vddg vddg 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 5k

* ---- va_gen, and the ammeter on its output
xva vref trim0 trim1 trim2 trim3 va_out vddg 0 va_gen
vmva va_out va 0

* ---- the decoder, idle
xdec a0 a1 a2 a3 wl_en boost_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15
+ vddp 0 rowdec

* ---- the array
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ va vdda 0 array16x16

* ---- the columns, idle (precharge on)
xcol0 pre_n sae wr_en d0 dout0 bl0 blb0 va vddp 0 column
xcol1 pre_n sae wr_en d0 dout1 bl1 blb1 va vddp 0 column
xcol2 pre_n sae wr_en d0 dout2 bl2 blb2 va vddp 0 column
xcol3 pre_n sae wr_en d0 dout3 bl3 blb3 va vddp 0 column
xcol4 pre_n sae wr_en d0 dout4 bl4 blb4 va vddp 0 column
xcol5 pre_n sae wr_en d0 dout5 bl5 blb5 va vddp 0 column
xcol6 pre_n sae wr_en d0 dout6 bl6 blb6 va vddp 0 column
xcol7 pre_n sae wr_en d0 dout7 bl7 blb7 va vddp 0 column
xcol8 pre_n sae wr_en d0 dout8 bl8 blb8 va vddp 0 column
xcol9 pre_n sae wr_en d0 dout9 bl9 blb9 va vddp 0 column
xcol10 pre_n sae wr_en d0 dout10 bl10 blb10 va vddp 0 column
xcol11 pre_n sae wr_en d0 dout11 bl11 blb11 va vddp 0 column
xcol12 pre_n sae wr_en d0 dout12 bl12 blb12 va vddp 0 column
xcol13 pre_n sae wr_en d0 dout13 bl13 blb13 va vddp 0 column
xcol14 pre_n sae wr_en d0 dout14 bl14 blb14 va vddp 0 column
xcol15 pre_n sae wr_en d0 dout15 bl15 blb15 va vddp 0 column

* ---- idle controls and static inputs, through kit cells
vlow low 0 0
xiinv low_n low vdrv 0 sg13g2_inv_1
xipre pre_n low_n vdrv 0 sg13g2_inv_1
xisae sae low_n vdrv 0 sg13g2_inv_1
xiwr wr_en low_n vdrv 0 sg13g2_inv_1
xiwl wl_en low_n vdrv 0 sg13g2_inv_1
xibo boost_en low_n vdrv 0 sg13g2_inv_1
xid0 d0 low_n vdrv 0 sg13g2_inv_1
xia0 a0 low_n vdrv 0 sg13g2_inv_1
xia1 a1 low_n vdrv 0 sg13g2_inv_1
xia2 a2 low_n vdrv 0 sg13g2_inv_1
xia3 a3 low_n vdrv 0 sg13g2_inv_1
vntrim0 ntrim0 0 {vdd*(1-trim_b0)}
vntrim1 ntrim1 0 {vdd*(1-trim_b1)}
vntrim2 ntrim2 0 {vdd*(1-trim_b2)}
vntrim3 ntrim3 0 {vdd*(1-trim_b3)}
xit0 trim0 ntrim0 vdrv 0 sg13g2_inv_1
xit1 trim1 ntrim1 vdrv 0 sg13g2_inv_1
xit2 trim2 ntrim2 vdrv 0 sg13g2_inv_1
xit3 trim3 ntrim3 vdrv 0 sg13g2_inv_1
xlo0 lo0 dout0 vdrv 0 sg13g2_inv_1

* The output latches start at 0, as after a read of zeros, not at their
* metastable middle, which an operating point can find.
.ic v(dout0)=0
.ic v(dout1)=0
.ic v(dout2)=0
.ic v(dout3)=0
.ic v(dout4)=0
.ic v(dout5)=0
.ic v(dout6)=0
.ic v(dout7)=0
.ic v(dout8)=0
.ic v(dout9)=0
.ic v(dout10)=0
.ic v(dout11)=0
.ic v(dout12)=0
.ic v(dout13)=0
.ic v(dout14)=0
.ic v(dout15)=0

.save i(vmva) i(vdda) i(vddp) i(vddg) v(va)
.tran 1n 200n
.meas tran i_va avg i(vmva) from=100n to=200n
.meas tran i_vdda avg i(vdda) from=100n to=200n
.meas tran i_vddp avg i(vddp) from=100n to=200n
.meas tran i_vddg avg i(vddg) from=100n to=200n
.meas tran va_v avg v(va) from=100n to=200n
.meas tran va_mv param='va_v*1000'
.meas tran va_gen_ua param='-i_vddg*1e6'
.meas tran va_ua param='i_va*1e6'
.meas tran vdd_array_ua param='-i_vdda*1e6'
.meas tran leak_ua param='-i_vdda*1e6 + max(i_va*1e6, 0)'
.meas tran periphery_ua param='-i_vddp*1e6'
.end
