* korva-bank bitline_split: the bitline split at sense enable for the far word.
*
* The core (va_gen, rowdec, array16x16, 16 columns, as korva_core) reads word 15
* with the sequencer's read phases, driven from sources through kit buffers
* (sg13g2_buf_8, stronger than the sequencer's own: buf_2, buf_4 on SAE):
*   access start t0 = 10 ns; BOOST_EN t0 to t0+15; PRE_N high t0+2.5 to
*   t0+17.5; WL_EN t0+5 to t0+10; SAE t0+12.5 to t0+17.5; ADDR = 15.
* Row 15 holds b mod 2 in column b (both data values); every other row holds
* the complement in each column, so the unselected cells leak against the read.
* split_mv: the smallest |BL - BLB| over the 16 columns at SAE's rising 50 %
* point. read_errors: DOUT bits other than row 15's data at t0+17 ns.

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
.include ../spice/korva_core.spice
.include ../trim/codes.spice
.include ../build/ic/split_ic.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 5k

xcore vref trim0 trim1 trim2 trim3 a0 a1 a2 a3
+ pre_n boost_en wl_en wr_en sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 korva_core

* ---- controls, through kit buffers
vspre spre 0 pwl(0 0 12.5n 0 12.6n {vdd} 27.5n {vdd} 27.6n 0)
vsboost sboost 0 pwl(0 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0)
vswl swl 0 pwl(0 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0)
vssae ssae 0 pwl(0 0 22.5n 0 22.6n {vdd} 27.5n {vdd} 27.6n 0)
vslow slow 0 0
vshigh shigh 0 {vdd}
xbpre pre_n spre vdrv 0 sg13g2_buf_8
xbboost boost_en sboost vdrv 0 sg13g2_buf_8
xbwl wl_en swl vdrv 0 sg13g2_buf_8
xbsae sae ssae vdrv 0 sg13g2_buf_8
xbwr wr_en slow vdrv 0 sg13g2_buf_8
xba0 a0 shigh vdrv 0 sg13g2_buf_1
xba1 a1 shigh vdrv 0 sg13g2_buf_1
xba2 a2 shigh vdrv 0 sg13g2_buf_1
xba3 a3 shigh vdrv 0 sg13g2_buf_1
xbd0 d0 slow vdrv 0 sg13g2_buf_1
xbd1 d1 slow vdrv 0 sg13g2_buf_1
xbd2 d2 slow vdrv 0 sg13g2_buf_1
xbd3 d3 slow vdrv 0 sg13g2_buf_1
xbd4 d4 slow vdrv 0 sg13g2_buf_1
xbd5 d5 slow vdrv 0 sg13g2_buf_1
xbd6 d6 slow vdrv 0 sg13g2_buf_1
xbd7 d7 slow vdrv 0 sg13g2_buf_1
xbd8 d8 slow vdrv 0 sg13g2_buf_1
xbd9 d9 slow vdrv 0 sg13g2_buf_1
xbd10 d10 slow vdrv 0 sg13g2_buf_1
xbd11 d11 slow vdrv 0 sg13g2_buf_1
xbd12 d12 slow vdrv 0 sg13g2_buf_1
xbd13 d13 slow vdrv 0 sg13g2_buf_1
xbd14 d14 slow vdrv 0 sg13g2_buf_1
xbd15 d15 slow vdrv 0 sg13g2_buf_1
vntrim0 ntrim0 0 {vdd*(1-trim_b0)}
vntrim1 ntrim1 0 {vdd*(1-trim_b1)}
vntrim2 ntrim2 0 {vdd*(1-trim_b2)}
vntrim3 ntrim3 0 {vdd*(1-trim_b3)}
xit0 trim0 ntrim0 vdrv 0 sg13g2_inv_1
xit1 trim1 ntrim1 vdrv 0 sg13g2_inv_1
xit2 trim2 ntrim2 vdrv 0 sg13g2_inv_1
xit3 trim3 ntrim3 vdrv 0 sg13g2_inv_1

* ---- output loads
xlo0 lo0 dout0 vdrv 0 sg13g2_inv_1
xlo1 lo1 dout1 vdrv 0 sg13g2_inv_1
xlo2 lo2 dout2 vdrv 0 sg13g2_inv_1
xlo3 lo3 dout3 vdrv 0 sg13g2_inv_1
xlo4 lo4 dout4 vdrv 0 sg13g2_inv_1
xlo5 lo5 dout5 vdrv 0 sg13g2_inv_1
xlo6 lo6 dout6 vdrv 0 sg13g2_inv_1
xlo7 lo7 dout7 vdrv 0 sg13g2_inv_1
xlo8 lo8 dout8 vdrv 0 sg13g2_inv_1
xlo9 lo9 dout9 vdrv 0 sg13g2_inv_1
xlo10 lo10 dout10 vdrv 0 sg13g2_inv_1
xlo11 lo11 dout11 vdrv 0 sg13g2_inv_1
xlo12 lo12 dout12 vdrv 0 sg13g2_inv_1
xlo13 lo13 dout13 vdrv 0 sg13g2_inv_1
xlo14 lo14 dout14 vdrv 0 sg13g2_inv_1
xlo15 lo15 dout15 vdrv 0 sg13g2_inv_1
.save v(sae) v(xcore.bl0) v(xcore.blb0) v(dout0) v(xcore.bl1) v(xcore.blb1) v(dout1) v(xcore.bl2) v(xcore.blb2) v(dout2) v(xcore.bl3) v(xcore.blb3) v(dout3) v(xcore.bl4) v(xcore.blb4) v(dout4) v(xcore.bl5) v(xcore.blb5) v(dout5) v(xcore.bl6) v(xcore.blb6) v(dout6) v(xcore.bl7) v(xcore.blb7) v(dout7) v(xcore.bl8) v(xcore.blb8) v(dout8) v(xcore.bl9) v(xcore.blb9) v(dout9) v(xcore.bl10) v(xcore.blb10) v(dout10) v(xcore.bl11) v(xcore.blb11) v(dout11) v(xcore.bl12) v(xcore.blb12) v(dout12) v(xcore.bl13) v(xcore.blb13) v(dout13) v(xcore.bl14) v(xcore.blb14) v(dout14) v(xcore.bl15) v(xcore.blb15) v(dout15)
* abstol 1e-15 A, chgtol 1e-17 C: at -40 C the idle cells' currents are
* femtoamperes, under the default abstol of 1 pA, and the run at tt, -40 C
* stopped 0.93 ns in with 'Timestep too small' on the extracted array
* (doc/failures.md, entry 32).
.options abstol=1e-15 chgtol=1e-17
.tran 0.1n 32n
.meas tran dv0 find par('v(xcore.bl0)-v(xcore.blb0)') when v(sae)={vdd/2} rise=1
.meas tran dv1 find par('v(xcore.bl1)-v(xcore.blb1)') when v(sae)={vdd/2} rise=1
.meas tran dv2 find par('v(xcore.bl2)-v(xcore.blb2)') when v(sae)={vdd/2} rise=1
.meas tran dv3 find par('v(xcore.bl3)-v(xcore.blb3)') when v(sae)={vdd/2} rise=1
.meas tran dv4 find par('v(xcore.bl4)-v(xcore.blb4)') when v(sae)={vdd/2} rise=1
.meas tran dv5 find par('v(xcore.bl5)-v(xcore.blb5)') when v(sae)={vdd/2} rise=1
.meas tran dv6 find par('v(xcore.bl6)-v(xcore.blb6)') when v(sae)={vdd/2} rise=1
.meas tran dv7 find par('v(xcore.bl7)-v(xcore.blb7)') when v(sae)={vdd/2} rise=1
.meas tran dv8 find par('v(xcore.bl8)-v(xcore.blb8)') when v(sae)={vdd/2} rise=1
.meas tran dv9 find par('v(xcore.bl9)-v(xcore.blb9)') when v(sae)={vdd/2} rise=1
.meas tran dv10 find par('v(xcore.bl10)-v(xcore.blb10)') when v(sae)={vdd/2} rise=1
.meas tran dv11 find par('v(xcore.bl11)-v(xcore.blb11)') when v(sae)={vdd/2} rise=1
.meas tran dv12 find par('v(xcore.bl12)-v(xcore.blb12)') when v(sae)={vdd/2} rise=1
.meas tran dv13 find par('v(xcore.bl13)-v(xcore.blb13)') when v(sae)={vdd/2} rise=1
.meas tran dv14 find par('v(xcore.bl14)-v(xcore.blb14)') when v(sae)={vdd/2} rise=1
.meas tran dv15 find par('v(xcore.bl15)-v(xcore.blb15)') when v(sae)={vdd/2} rise=1
.meas tran do0 find v(dout0) at=27n
.meas tran do1 find v(dout1) at=27n
.meas tran do2 find v(dout2) at=27n
.meas tran do3 find v(dout3) at=27n
.meas tran do4 find v(dout4) at=27n
.meas tran do5 find v(dout5) at=27n
.meas tran do6 find v(dout6) at=27n
.meas tran do7 find v(dout7) at=27n
.meas tran do8 find v(dout8) at=27n
.meas tran do9 find v(dout9) at=27n
.meas tran do10 find v(dout10) at=27n
.meas tran do11 find v(dout11) at=27n
.meas tran do12 find v(dout12) at=27n
.meas tran do13 find v(dout13) at=27n
.meas tran do14 find v(dout14) at=27n
.meas tran do15 find v(dout15) at=27n
.meas tran split_mv param='1000*min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(abs(dv0), abs(dv1)), abs(dv2)), abs(dv3)), abs(dv4)), abs(dv5)), abs(dv6)), abs(dv7)), abs(dv8)), abs(dv9)), abs(dv10)), abs(dv11)), abs(dv12)), abs(dv13)), abs(dv14)), abs(dv15))'
.meas tran read_errors param='((do0 > vdd/2 ? 1 : 0) != 0) + ((do1 > vdd/2 ? 1 : 0) != 1) + ((do2 > vdd/2 ? 1 : 0) != 0) + ((do3 > vdd/2 ? 1 : 0) != 1) + ((do4 > vdd/2 ? 1 : 0) != 0) + ((do5 > vdd/2 ? 1 : 0) != 1) + ((do6 > vdd/2 ? 1 : 0) != 0) + ((do7 > vdd/2 ? 1 : 0) != 1) + ((do8 > vdd/2 ? 1 : 0) != 0) + ((do9 > vdd/2 ? 1 : 0) != 1) + ((do10 > vdd/2 ? 1 : 0) != 0) + ((do11 > vdd/2 ? 1 : 0) != 1) + ((do12 > vdd/2 ? 1 : 0) != 0) + ((do13 > vdd/2 ? 1 : 0) != 1) + ((do14 > vdd/2 ? 1 : 0) != 0) + ((do15 > vdd/2 ? 1 : 0) != 1)'
.end
