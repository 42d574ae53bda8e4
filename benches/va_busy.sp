* korva-bank va_busy: Va under 50 MHz traffic, at trim codes 0 and 15.
*
* The core (va_gen, rowdec, array16x16, 16 columns, as korva_core) idles for
* 200 ns from a settled start, then runs back-to-back accesses from 200 ns to
* 440 ns, one every 20 ns, writes and reads alternating (writes at 200 + 40j ns), with the
* sequencer's phases driven from sources through kit buffers (sg13g2_buf_8):
* every access discharges one bitline of each column and recharges it from
* VA after mid-P4. The address and the written data change every access.
* For each code (0, then 15, by alterparam):
*   idle      mean Va from 180 to 200 ns
*   busy_drop idle minus the lowest Va from 200 to 440 ns
*   dip       peak-to-peak Va over the last four accesses (360 to 440 ns):
*             the reservoir's sawtooth at steady traffic
* busy_drop_mv and dip_mv are the larger of the two codes; the specification's
* busy allowance is 40 mV (R1), which snm_read and write_margin assume.
* The start sets Va to the code's nominal level, 0.75 V + 10 mV x code, which
* may lie 15 mV from the buffer's own idle level; the 200 ns of idle (about
* nine of the loop's C/gm time constants) let Va settle there before idle is
* read (doc/failures.md, entry 22).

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
* The code under test replaces the trim table's (0, then 15 by alterparam).
.param busy_code = 0
.param trim_sweep_code = {busy_code}
.include ../build/ic/busy_ic.spice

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

* ---- the sequencer's phases, from 200 ns; a write at 200 + 40j ns, a read 20 ns later
vspre spre 0 pulse(0 {vdd} 202.5n 100p 100p 14.9n 20n)
vsboost sboost 0 pulse(0 {vdd} 220n 100p 100p 14.9n 40n)
vswl swl 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 40n 0) r=0 td=200n
vswr swr 0 pulse(0 {vdd} 205n 100p 100p 9.9n 40n)
vssae ssae 0 pulse(0 {vdd} 232.5n 100p 100p 4.9n 40n)
* Address: a count, one step each access (from each access's start).
vsa0 sa0 0 pulse(0 {vdd} 220n 100p 100p 19.9n 40n)
vsa1 sa1 0 pulse(0 {vdd} 240n 100p 100p 39.9n 80n)
vsa2 sa2 0 pulse(0 {vdd} 280n 100p 100p 79.9n 160n)
vsa3 sa3 0 pulse(0 {vdd} 360n 100p 100p 159.9n 320n)
* Data: even bits and odd bits opposite, turning over at every second write.
vsdeven sdeven 0 pulse(0 {vdd} 240n 100p 100p 39.9n 80n)
vsdodd sdodd 0 pulse({vdd} 0 240n 100p 100p 39.9n 80n)
xbpre pre_n spre vdrv 0 sg13g2_buf_8
xbboost boost_en sboost vdrv 0 sg13g2_buf_8
xbwl wl_en swl vdrv 0 sg13g2_buf_8
xbwr wr_en swr vdrv 0 sg13g2_buf_8
xbsae sae ssae vdrv 0 sg13g2_buf_8
xba0 a0 sa0 vdrv 0 sg13g2_buf_1
xba1 a1 sa1 vdrv 0 sg13g2_buf_1
xba2 a2 sa2 vdrv 0 sg13g2_buf_1
xba3 a3 sa3 vdrv 0 sg13g2_buf_1
xbd0 d0 sdeven vdrv 0 sg13g2_buf_1
xbd1 d1 sdodd vdrv 0 sg13g2_buf_1
xbd2 d2 sdeven vdrv 0 sg13g2_buf_1
xbd3 d3 sdodd vdrv 0 sg13g2_buf_1
xbd4 d4 sdeven vdrv 0 sg13g2_buf_1
xbd5 d5 sdodd vdrv 0 sg13g2_buf_1
xbd6 d6 sdeven vdrv 0 sg13g2_buf_1
xbd7 d7 sdodd vdrv 0 sg13g2_buf_1
xbd8 d8 sdeven vdrv 0 sg13g2_buf_1
xbd9 d9 sdodd vdrv 0 sg13g2_buf_1
xbd10 d10 sdeven vdrv 0 sg13g2_buf_1
xbd11 d11 sdodd vdrv 0 sg13g2_buf_1
xbd12 d12 sdeven vdrv 0 sg13g2_buf_1
xbd13 d13 sdodd vdrv 0 sg13g2_buf_1
xbd14 d14 sdeven vdrv 0 sg13g2_buf_1
xbd15 d15 sdodd vdrv 0 sg13g2_buf_1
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
.save v(xcore.va)

.control
* Code 0. Figures are kept in shell variables, which outlive the plot.
tran 0.2n 440n
meas tran idle0 avg v(xcore.va) from=180n to=200n
meas tran low0 min v(xcore.va) from=200n to=440n
meas tran pp0 pp v(xcore.va) from=360n to=440n
let drop = 1000*(idle0 - low0)
let dip = 1000*pp0
let level = 1000*idle0
set drop0 = $&drop
set dip0 = $&dip
set level0 = $&level
* Code 15.
alterparam busy_code = 15
reset
tran 0.2n 440n
meas tran idle15 avg v(xcore.va) from=180n to=200n
meas tran low15 min v(xcore.va) from=200n to=440n
meas tran pp15 pp v(xcore.va) from=360n to=440n
let busy_drop15_mv = 1000*(idle15 - low15)
let dip15_mv = 1000*pp15
let va15_mv = 1000*idle15
let busy_drop0_mv = $drop0
let dip0_mv = $dip0
let va0_mv = $level0
let busy_drop_mv = busy_drop0_mv
if busy_drop15_mv > busy_drop0_mv
  let busy_drop_mv = busy_drop15_mv
end
let dip_mv = dip0_mv
if dip15_mv > dip0_mv
  let dip_mv = dip15_mv
end
print va0_mv busy_drop0_mv dip0_mv va15_mv busy_drop15_mv dip15_mv busy_drop_mv dip_mv
.endc
.end
