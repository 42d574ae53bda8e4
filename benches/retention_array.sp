* korva-bank retention_array: the idle array alone retaining a checkerboard
* on Va, and the current that it draws (array.toml's retention_leakage row,
* on the array extracted flat with its cells, wiring and ties).
*
* Va comes from a bench source at the trimmed level, 0.75 V + 10 mV x
* trim_code (trim/codes.spice), through the precharge's path: one precharge
* cell (xschem/precharge.sch) on each bitline pair, on (PRE_N low), as the
* columns hold the bitlines at idle. WL and BOOST are held low by kit
* inverters. Two 0 V ammeters, part of the bench only:
*   vmva   between the Va source and the Va net of the array and the
*          precharge cells, so that it carries what the cells, the row
*          headers' Va side and the 32 bitlines (held at Va by the precharge
*          devices, each leaking into the 0-side access devices of its cells)
*          draw from Va;
*   vdda   the array's VDD (n-wells and the row headers' VDD side).
* leak_ua = current into the array from VDD + current from Va into the array
* and bitlines, the Va part counted only where it flows into the array
* (current that the array pushes back into Va is not subtracted), as
* benches/retention.sp counts it. Each part is printed too; periphery_ua is
* the precharge cells' and inverters' own VDD current, which the row does
* not count.
* Means over 100 ns of a transient that starts settled: .ic on every cell's
* q_R_C / qb_R_C, on the row supplies and on Va, typed by
* benches/gen_cell_ic.py (make layout writes build/ic/retention_array_ic.spice),
* which also prints start_errors: the cells off the checkerboard 0.1 ns in.

.include ../build/xschem/bitcell.spice
.include ../build/xschem/rowhdr.spice
.include ../build/xschem/precharge.spice
.include ../array/array16x16.spice
.include ../trim/codes.spice
.include ../build/ic/retention_array_ic.spice

vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vdrv vdrv 0 {vdd}
vva va_src 0 {0.75 + 0.01*trim_code}
vmva va_src va 0

* ---- the array
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ va vdda 0 array16x16

* ---- the precharge path from Va onto each bitline pair, on
xpre0 pre_n bl0 blb0 va vddp 0 precharge
xpre1 pre_n bl1 blb1 va vddp 0 precharge
xpre2 pre_n bl2 blb2 va vddp 0 precharge
xpre3 pre_n bl3 blb3 va vddp 0 precharge
xpre4 pre_n bl4 blb4 va vddp 0 precharge
xpre5 pre_n bl5 blb5 va vddp 0 precharge
xpre6 pre_n bl6 blb6 va vddp 0 precharge
xpre7 pre_n bl7 blb7 va vddp 0 precharge
xpre8 pre_n bl8 blb8 va vddp 0 precharge
xpre9 pre_n bl9 blb9 va vddp 0 precharge
xpre10 pre_n bl10 blb10 va vddp 0 precharge
xpre11 pre_n bl11 blb11 va vddp 0 precharge
xpre12 pre_n bl12 blb12 va vddp 0 precharge
xpre13 pre_n bl13 blb13 va vddp 0 precharge
xpre14 pre_n bl14 blb14 va vddp 0 precharge
xpre15 pre_n bl15 blb15 va vddp 0 precharge

* ---- idle controls through kit cells: PRE_N, every WL and BOOST low
vlow low 0 0
xiinv low_n low vdrv 0 sg13g2_inv_1
xipre pre_n low_n vdrv 0 sg13g2_inv_1
xiwl0 wl0 low_n vdrv 0 sg13g2_inv_1
xiwl1 wl1 low_n vdrv 0 sg13g2_inv_1
xiwl2 wl2 low_n vdrv 0 sg13g2_inv_1
xiwl3 wl3 low_n vdrv 0 sg13g2_inv_1
xiwl4 wl4 low_n vdrv 0 sg13g2_inv_1
xiwl5 wl5 low_n vdrv 0 sg13g2_inv_1
xiwl6 wl6 low_n vdrv 0 sg13g2_inv_1
xiwl7 wl7 low_n vdrv 0 sg13g2_inv_1
xiwl8 wl8 low_n vdrv 0 sg13g2_inv_1
xiwl9 wl9 low_n vdrv 0 sg13g2_inv_1
xiwl10 wl10 low_n vdrv 0 sg13g2_inv_1
xiwl11 wl11 low_n vdrv 0 sg13g2_inv_1
xiwl12 wl12 low_n vdrv 0 sg13g2_inv_1
xiwl13 wl13 low_n vdrv 0 sg13g2_inv_1
xiwl14 wl14 low_n vdrv 0 sg13g2_inv_1
xiwl15 wl15 low_n vdrv 0 sg13g2_inv_1
xibo0 boost0 low_n vdrv 0 sg13g2_inv_1
xibo1 boost1 low_n vdrv 0 sg13g2_inv_1
xibo2 boost2 low_n vdrv 0 sg13g2_inv_1
xibo3 boost3 low_n vdrv 0 sg13g2_inv_1
xibo4 boost4 low_n vdrv 0 sg13g2_inv_1
xibo5 boost5 low_n vdrv 0 sg13g2_inv_1
xibo6 boost6 low_n vdrv 0 sg13g2_inv_1
xibo7 boost7 low_n vdrv 0 sg13g2_inv_1
xibo8 boost8 low_n vdrv 0 sg13g2_inv_1
xibo9 boost9 low_n vdrv 0 sg13g2_inv_1
xibo10 boost10 low_n vdrv 0 sg13g2_inv_1
xibo11 boost11 low_n vdrv 0 sg13g2_inv_1
xibo12 boost12 low_n vdrv 0 sg13g2_inv_1
xibo13 boost13 low_n vdrv 0 sg13g2_inv_1
xibo14 boost14 low_n vdrv 0 sg13g2_inv_1
xibo15 boost15 low_n vdrv 0 sg13g2_inv_1

.save i(vmva) i(vdda) i(vddp) v(va)
.tran 1n 200n
.meas tran i_va avg i(vmva) from=100n to=200n
.meas tran i_vdda avg i(vdda) from=100n to=200n
.meas tran i_vddp avg i(vddp) from=100n to=200n
.meas tran va_v avg v(va) from=100n to=200n
.meas tran va_mv param='va_v*1000'
.meas tran va_ua param='i_va*1e6'
.meas tran vdd_array_ua param='-i_vdda*1e6'
.meas tran leak_ua param='-i_vdda*1e6 + max(i_va*1e6, 0)'
.meas tran periphery_ua param='-i_vddp*1e6'
.end
