* korva-bank pattern: the whole macro on transistors, sequencer included,
* writes a checkerboard to all 16 words at 50 MHz and reads it back.
*
* Every cell starts at the inverse of the checkerboard (.ic), rows and Va at
* the trimmed Va; a short reset; then 16 writes (words 0..15) and 16 reads
* (words 0..15), back to back, one access every four clocks. Bit b of word w
* is (w + b) mod 2. Every input comes through a kit inverter from a source
* with 100 ps edges; VREF through 5 kOhm; every output drives a kit inverter.
* The post script (korva/pattern.py) rebuilds each access from the pins and
* counts bits in error, wordlines other than the addressed one, and row
* supplies off VDD (read) or VA (write) during the wordline pulse.
*
* Clock: rising at 2.5 ns + k x 5 ns. Reset released at 6 ns. Access k
* (0..31) starts at 7.5 ns + k x 20 ns; its inputs stand from 1 ns after the
* previous access's start edge. The run ends at 650 ns, after the last read.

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
.include ../build/seq/korva_seq.spice
.include ../array/array16x16.spice
.include ../spice/column.spice
.include ../spice/rowdec.spice
.include ../spice/va_gen.spice
.include ../spice/korva_core.spice
.include ../spice/korva_bank.spice
.include ../trim/codes.spice
.include ../build/ic/pattern_ic.spice

* ---- supplies: the macro's VDD, and the bench's own for its drivers and loads
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 5k

* ---- the macro
xdut clk rst_n req we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ trim0 trim1 trim2 trim3 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vdd 0 korva_bank

* ---- input sources, each the complement of its pin (the kit inverter turns it)
vnclk nclk 0 pulse({vdd} 0 2.5n 100p 100p 2.4n 5n)
vnrst nrst 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
vnreq nreq 0 pwl(0 0 628.5n 0 628.6n {vdd})
vnwe nwe 0 pwl(0 0 308.5n 0 308.6n {vdd})
* ADDRi is bit i of (k mod 16), standing from 20k - 11.5 ns.
vna0 na0 0 pulse({vdd} 0 8.5n 100p 100p 19.9n 40n)
vna1 na1 0 pulse({vdd} 0 28.5n 100p 100p 39.9n 80n)
vna2 na2 0 pulse({vdd} 0 68.5n 100p 100p 79.9n 160n)
vna3 na3 0 pulse({vdd} 0 148.5n 100p 100p 159.9n 320n)
* Checkerboard data: even bits follow ADDR0, odd bits its inverse.
vndeven ndeven 0 pulse({vdd} 0 8.5n 100p 100p 19.9n 40n)
vndodd ndodd 0 pulse(0 {vdd} 8.5n 100p 100p 19.9n 40n)
vntrim0 ntrim0 0 {vdd*(1-trim_b0)}
vntrim1 ntrim1 0 {vdd*(1-trim_b1)}
vntrim2 ntrim2 0 {vdd*(1-trim_b2)}
vntrim3 ntrim3 0 {vdd*(1-trim_b3)}

xiclk clk nclk vdrv 0 sg13g2_inv_1
xirst rst_n nrst vdrv 0 sg13g2_inv_1
xireq req nreq vdrv 0 sg13g2_inv_1
xiwe we nwe vdrv 0 sg13g2_inv_1
xia0 addr0 na0 vdrv 0 sg13g2_inv_1
xia1 addr1 na1 vdrv 0 sg13g2_inv_1
xia2 addr2 na2 vdrv 0 sg13g2_inv_1
xia3 addr3 na3 vdrv 0 sg13g2_inv_1
xid0 din0 ndeven vdrv 0 sg13g2_inv_1
xid1 din1 ndodd vdrv 0 sg13g2_inv_1
xid2 din2 ndeven vdrv 0 sg13g2_inv_1
xid3 din3 ndodd vdrv 0 sg13g2_inv_1
xid4 din4 ndeven vdrv 0 sg13g2_inv_1
xid5 din5 ndodd vdrv 0 sg13g2_inv_1
xid6 din6 ndeven vdrv 0 sg13g2_inv_1
xid7 din7 ndodd vdrv 0 sg13g2_inv_1
xid8 din8 ndeven vdrv 0 sg13g2_inv_1
xid9 din9 ndodd vdrv 0 sg13g2_inv_1
xid10 din10 ndeven vdrv 0 sg13g2_inv_1
xid11 din11 ndodd vdrv 0 sg13g2_inv_1
xid12 din12 ndeven vdrv 0 sg13g2_inv_1
xid13 din13 ndodd vdrv 0 sg13g2_inv_1
xid14 din14 ndeven vdrv 0 sg13g2_inv_1
xid15 din15 ndodd vdrv 0 sg13g2_inv_1
xit0 trim0 ntrim0 vdrv 0 sg13g2_inv_1
xit1 trim1 ntrim1 vdrv 0 sg13g2_inv_1
xit2 trim2 ntrim2 vdrv 0 sg13g2_inv_1
xit3 trim3 ntrim3 vdrv 0 sg13g2_inv_1

* ---- output loads: the next stage, a kit inverter on each
xlready lready ready vdrv 0 sg13g2_inv_1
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

.save v(vdd) v(clk) v(rst_n) v(ready) v(req) v(we) v(addr0) v(addr1) v(addr2) v(addr3)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
+ v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xcore.va)
+ v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3)
+ v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7)
+ v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11)
+ v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
+ v(xdut.xcore.xarr.vrow_0) v(xdut.xcore.xarr.vrow_1) v(xdut.xcore.xarr.vrow_2) v(xdut.xcore.xarr.vrow_3)
+ v(xdut.xcore.xarr.vrow_4) v(xdut.xcore.xarr.vrow_5) v(xdut.xcore.xarr.vrow_6) v(xdut.xcore.xarr.vrow_7)
+ v(xdut.xcore.xarr.vrow_8) v(xdut.xcore.xarr.vrow_9) v(xdut.xcore.xarr.vrow_10) v(xdut.xcore.xarr.vrow_11)
+ v(xdut.xcore.xarr.vrow_12) v(xdut.xcore.xarr.vrow_13) v(xdut.xcore.xarr.vrow_14) v(xdut.xcore.xarr.vrow_15)

.tran 0.2n 650n

.control
run
let va = v(xdut.xcore.va)
let wl0 = v(xdut.xcore.wl0)
let wl1 = v(xdut.xcore.wl1)
let wl2 = v(xdut.xcore.wl2)
let wl3 = v(xdut.xcore.wl3)
let wl4 = v(xdut.xcore.wl4)
let wl5 = v(xdut.xcore.wl5)
let wl6 = v(xdut.xcore.wl6)
let wl7 = v(xdut.xcore.wl7)
let wl8 = v(xdut.xcore.wl8)
let wl9 = v(xdut.xcore.wl9)
let wl10 = v(xdut.xcore.wl10)
let wl11 = v(xdut.xcore.wl11)
let wl12 = v(xdut.xcore.wl12)
let wl13 = v(xdut.xcore.wl13)
let wl14 = v(xdut.xcore.wl14)
let wl15 = v(xdut.xcore.wl15)
let vrow0 = v(xdut.xcore.xarr.vrow_0)
let vrow1 = v(xdut.xcore.xarr.vrow_1)
let vrow2 = v(xdut.xcore.xarr.vrow_2)
let vrow3 = v(xdut.xcore.xarr.vrow_3)
let vrow4 = v(xdut.xcore.xarr.vrow_4)
let vrow5 = v(xdut.xcore.xarr.vrow_5)
let vrow6 = v(xdut.xcore.xarr.vrow_6)
let vrow7 = v(xdut.xcore.xarr.vrow_7)
let vrow8 = v(xdut.xcore.xarr.vrow_8)
let vrow9 = v(xdut.xcore.xarr.vrow_9)
let vrow10 = v(xdut.xcore.xarr.vrow_10)
let vrow11 = v(xdut.xcore.xarr.vrow_11)
let vrow12 = v(xdut.xcore.xarr.vrow_12)
let vrow13 = v(xdut.xcore.xarr.vrow_13)
let vrow14 = v(xdut.xcore.xarr.vrow_14)
let vrow15 = v(xdut.xcore.xarr.vrow_15)
linearize vdd va clk rst_n ready req we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vrow0 vrow1 vrow2 vrow3 vrow4 vrow5 vrow6 vrow7 vrow8 vrow9 vrow10 vrow11 vrow12 vrow13 vrow14 vrow15
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata pattern.dat vdd va clk rst_n ready req we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vrow0 vrow1 vrow2 vrow3 vrow4 vrow5 vrow6 vrow7 vrow8 vrow9 vrow10 vrow11 vrow12 vrow13 vrow14 vrow15
* Leave here: in batch mode ngspice would otherwise run the whole analysis a
* second time, for the .meas line of the start check.
quit
.endc
.end
