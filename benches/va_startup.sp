* korva-bank va_startup: Va from power-up.
*
* va_gen (spice/va_gen.spice) with its next stage at idle (the 16 x 16 array
* with its row headers, the 16 columns with precharge on), at the trim
* table's code for the corner's process (trim/codes.spice). VDD and VREF (this
* through 5 kOhm) ramp together from 0 to their levels over 1 us; the TRIM
* inverters, the controls' inverters and the load ramp with VDD.
* Printed:
*   ready_us      from the start of the ramp until Va stays within 10 mV of its
*                 set point, the string's tap (the OTA's input) averaged over
*                 the run's last microsecond; the deck prints no ready_us, and
*                 so fails, when Va is not within 10 mV of it at the end
*   va_end_v      Va averaged over the last microsecond
*   end_error_mv  Va minus the tap there
* The run starts at time 0 with every source at 0 V and no operating point
* (uic: a powered-down macro is its own starting state), every node at 0 V
* but those of the .ic lines: each cell holds 20 mV on the node that will
* keep its 1 (retention_ic.spice, whose .nodeset lines uic leaves unused;
* a checkerboard written for a bench that places the array as xarr on the net
* va, here at va_ic = 20 mV; VA and the rows start at 20 mV too): this stands
* for the mismatch that picks each cell's state at power-up, so that no cell
* is left to the simulator's rounding. (A run at tt with all of them at 0 V
* resolved the cells too, and was ready 22 ns later.)
* All 256 cells then resolve together as the rows pass about 0.6 V; at ss_cold
* that burst stopped the run with 'Timestep too small' at reltol 1e-3, so the
* deck tightens reltol to 1e-4 (at ss_cold it then gives the ready_us, within
* 1 ns, of a run with the time step capped at 1 ns). With the extracted array
* the same burst stopped the run at tt, ss_cold and sf_cold ('Timestep too
* small'; KLU or Sparse, gmin, maxord, a 1 ns step cap at ss_cold alike): the
* cells' currents there are femtoamperes to picoamperes, under the default
* abstol of 1 pA, so the deck also sets abstol 1e-15 A and chgtol 1e-17 C.
* At tt the run is then ready at 1.7346 us, against 1.7343 us with the time
* step capped at 1 ns (doc/failures.md, entry 31). Started from the operating
* point of the 0 V sources instead, ngspice found that point only by its
* transient fallback; with uic the run is ready at the same time to 4 ns
* (tt 1.5675 against 1.571 us, ss_cold 2.0157 against 2.016 us) and takes
* 2.9 minutes at ss_cold instead of 7 (doc/failures.md, entry 56).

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
.include ../build/ic/retention_ic.spice
.param va_ic = 0.02

vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 pwl(0 0 1u {vref})
rref vref_src vref 5k

* TRIM at the trim table's code, through kit inverters on the ramping supply
vntrim0 ntrim0 0 pwl(0 0 1u {vdd*(1-trim_b0)})
vntrim1 ntrim1 0 pwl(0 0 1u {vdd*(1-trim_b1)})
vntrim2 ntrim2 0 pwl(0 0 1u {vdd*(1-trim_b2)})
vntrim3 ntrim3 0 pwl(0 0 1u {vdd*(1-trim_b3)})
xit0 trim0 ntrim0 vdd 0 sg13g2_inv_1
xit1 trim1 ntrim1 vdd 0 sg13g2_inv_1
xit2 trim2 ntrim2 vdd 0 sg13g2_inv_1
xit3 trim3 ntrim3 vdd 0 sg13g2_inv_1

xva vref trim0 trim1 trim2 trim3 va vdd 0 va_gen

* ---- the load at idle: rows on VA, precharge on, no access
* Controls through kit inverters with their inputs at VDD: PRE_N, SAE, WR_EN,
* DIN, every WL and BOOST low.
xiwl wl_off vdd vdd 0 sg13g2_inv_1
xiboost boost_off vdd vdd 0 sg13g2_inv_1
xipre pre_n vdd vdd 0 sg13g2_inv_1
xisae sae vdd vdd 0 sg13g2_inv_1
xiwr wr_en vdd vdd 0 sg13g2_inv_1
xidin din vdd vdd 0 sg13g2_inv_1
xarr wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ boost_off boost_off boost_off boost_off boost_off boost_off boost_off boost_off
+ boost_off boost_off boost_off boost_off boost_off boost_off boost_off boost_off
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ va vdd 0 array16x16
xcol0 pre_n sae wr_en din dout0 bl0 blb0 va vdd 0 column
xcol1 pre_n sae wr_en din dout1 bl1 blb1 va vdd 0 column
xcol2 pre_n sae wr_en din dout2 bl2 blb2 va vdd 0 column
xcol3 pre_n sae wr_en din dout3 bl3 blb3 va vdd 0 column
xcol4 pre_n sae wr_en din dout4 bl4 blb4 va vdd 0 column
xcol5 pre_n sae wr_en din dout5 bl5 blb5 va vdd 0 column
xcol6 pre_n sae wr_en din dout6 bl6 blb6 va vdd 0 column
xcol7 pre_n sae wr_en din dout7 bl7 blb7 va vdd 0 column
xcol8 pre_n sae wr_en din dout8 bl8 blb8 va vdd 0 column
xcol9 pre_n sae wr_en din dout9 bl9 blb9 va vdd 0 column
xcol10 pre_n sae wr_en din dout10 bl10 blb10 va vdd 0 column
xcol11 pre_n sae wr_en din dout11 bl11 blb11 va vdd 0 column
xcol12 pre_n sae wr_en din dout12 bl12 blb12 va vdd 0 column
xcol13 pre_n sae wr_en din dout13 bl13 blb13 va vdd 0 column
xcol14 pre_n sae wr_en din dout14 bl14 blb14 va vdd 0 column
xcol15 pre_n sae wr_en din dout15 bl15 blb15 va vdd 0 column
* DOUT loaded by its next stage
xlo0 lo0 dout0 vdd 0 sg13g2_inv_1
xlo1 lo1 dout1 vdd 0 sg13g2_inv_1
xlo2 lo2 dout2 vdd 0 sg13g2_inv_1
xlo3 lo3 dout3 vdd 0 sg13g2_inv_1
xlo4 lo4 dout4 vdd 0 sg13g2_inv_1
xlo5 lo5 dout5 vdd 0 sg13g2_inv_1
xlo6 lo6 dout6 vdd 0 sg13g2_inv_1
xlo7 lo7 dout7 vdd 0 sg13g2_inv_1
xlo8 lo8 dout8 vdd 0 sg13g2_inv_1
xlo9 lo9 dout9 vdd 0 sg13g2_inv_1
xlo10 lo10 dout10 vdd 0 sg13g2_inv_1
xlo11 lo11 dout11 vdd 0 sg13g2_inv_1
xlo12 lo12 dout12 vdd 0 sg13g2_inv_1
xlo13 lo13 dout13 vdd 0 sg13g2_inv_1
xlo14 lo14 dout14 vdd 0 sg13g2_inv_1
xlo15 lo15 dout15 vdd 0 sg13g2_inv_1

.options reltol=1e-4 abstol=1e-15 chgtol=1e-17
.save v(va) v(xva.tap)

.control
tran 2n 12u 0 5n uic
meas tran tap_end avg v(xva.tap) from=11u to=12u
meas tran va_end_v avg v(va) from=11u to=12u
let dev = abs(v(va) - tap_end)
meas tran dev_end max dev from=11u to=12u
meas tran ready when dev=0.01 fall=last
let end_error_mv = 1000*(va_end_v - tap_end)
print end_error_mv
if dev_end < 0.01
  let ready_us = 1e6*ready
end
print ready_us
.endc
.end
