* korva-bank supply: mean current of the whole macro, alternating write and
* read at 50 MHz, and the sequencer's own share.
*
* korva_bank is exactly two instances, korva_seq and korva_core, on one VDD;
* here they are the same two instances wired the same way, with the
* sequencer's VDD taken from a source of its own (vddl, the same {vdd}) so that
* its current can be told apart. Access k (0..) starts at 7.5 ns + k x 20 ns:
* writes at even k, reads at odd k, address k mod 16, data that changes from
* write to write. The mean is taken over accesses 2 to 9 (eight accesses,
* four writes and four reads), after reset and a settled start.
*   idd_ua     = mean current from VDD, VDDL and VREF
*   seq_idd_ua = mean current of the sequencer alone (VDDL)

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
.include ../trim/codes.spice
.include ../build/ic/supply_ic.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 5k

* ---- the macro: korva_bank's two instances
xseq clk rst_n req we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pre_n boost_en wl_en wr_en sae ready vddl 0 korva_seq
xcore vref trim0 trim1 trim2 trim3 a0 a1 a2 a3
+ pre_n boost_en wl_en wr_en sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 korva_core

* ---- inputs, each the complement of its pin, through kit inverters
vnclk nclk 0 pulse({vdd} 0 2.5n 100p 100p 2.4n 5n)
vnrst nrst 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
vnreq nreq 0 0
* WE: high for even k (writes), from 20k - 11.5 ns.
vnwe nwe 0 pulse(0 {vdd} 8.5n 100p 100p 19.9n 40n)
vna0 na0 0 pulse({vdd} 0 8.5n 100p 100p 19.9n 40n)
vna1 na1 0 pulse({vdd} 0 28.5n 100p 100p 39.9n 80n)
vna2 na2 0 pulse({vdd} 0 68.5n 100p 100p 79.9n 160n)
vna3 na3 0 pulse({vdd} 0 148.5n 100p 100p 159.9n 320n)
* Data: even bits follow ADDR1, odd bits its inverse, so each write differs.
vndeven ndeven 0 pulse({vdd} 0 28.5n 100p 100p 39.9n 80n)
vndodd ndodd 0 pulse(0 {vdd} 28.5n 100p 100p 39.9n 80n)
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

* ---- output loads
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

.save i(vdd) i(vddl) i(vref) v(ready) v(dout1)
.tran 0.2n 210n
.meas tran i_core avg i(vdd) from=47.5n to=207.5n
.meas tran i_seq avg i(vddl) from=47.5n to=207.5n
.meas tran i_ref avg i(vref) from=47.5n to=207.5n
.meas tran idd_ua param='-(i_core + i_seq + i_ref)*1e6'
.meas tran seq_idd_ua param='-i_seq*1e6'
.meas tran core_idd_ua param='-i_core*1e6'
.meas tran vref_ua param='-i_ref*1e6'
.end
