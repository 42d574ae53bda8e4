* korva_core: the analog core of korva-bank, without the sequencer: the Va
* generator, the row decoder, the 16 x 16 array with its row headers, and the
* 16 columns. The sequencer (korva_seq) drives its controls; korva_bank joins
* the two. Hand-written.
*
* Controls (0 / VDD): PRE_N low = precharge bitlines to VA; BOOST_EN lifts the
* selected row's supply to VDD (reads); WL_EN opens the selected wordline;
* WR_EN drives the bitlines from D; SAE fires the sense amplifiers.
.subckt korva_core VREF TRIM0 TRIM1 TRIM2 TRIM3 A0 A1 A2 A3
+ PRE_N BOOST_EN WL_EN WR_EN SAE
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS

* Va: trimmed 0.75 to 0.90 V, buffered, with its reservoir.
xva VREF TRIM0 TRIM1 TRIM2 TRIM3 va VDD VSS va_gen

* Row decoder: wordlines and the row supplies' boost requests.
xdec A0 A1 A2 A3 WL_EN BOOST_EN
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15
+ VDD VSS rowdec

* The array: 256 cells and 16 row headers.
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
+ boost8 boost9 boost10 boost11 boost12 boost13 boost14 boost15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ va VDD VSS array16x16

* Columns: precharge and equalise to VA, sense amplifier with its output
* latch, write driver; one for each bit.
xcol0 PRE_N SAE WR_EN D0 DOUT0 bl0 blb0 va VDD VSS column
xcol1 PRE_N SAE WR_EN D1 DOUT1 bl1 blb1 va VDD VSS column
xcol2 PRE_N SAE WR_EN D2 DOUT2 bl2 blb2 va VDD VSS column
xcol3 PRE_N SAE WR_EN D3 DOUT3 bl3 blb3 va VDD VSS column
xcol4 PRE_N SAE WR_EN D4 DOUT4 bl4 blb4 va VDD VSS column
xcol5 PRE_N SAE WR_EN D5 DOUT5 bl5 blb5 va VDD VSS column
xcol6 PRE_N SAE WR_EN D6 DOUT6 bl6 blb6 va VDD VSS column
xcol7 PRE_N SAE WR_EN D7 DOUT7 bl7 blb7 va VDD VSS column
xcol8 PRE_N SAE WR_EN D8 DOUT8 bl8 blb8 va VDD VSS column
xcol9 PRE_N SAE WR_EN D9 DOUT9 bl9 blb9 va VDD VSS column
xcol10 PRE_N SAE WR_EN D10 DOUT10 bl10 blb10 va VDD VSS column
xcol11 PRE_N SAE WR_EN D11 DOUT11 bl11 blb11 va VDD VSS column
xcol12 PRE_N SAE WR_EN D12 DOUT12 bl12 blb12 va VDD VSS column
xcol13 PRE_N SAE WR_EN D13 DOUT13 bl13 blb13 va VDD VSS column
xcol14 PRE_N SAE WR_EN D14 DOUT14 bl14 blb14 va VDD VSS column
xcol15 PRE_N SAE WR_EN D15 DOUT15 bl15 blb15 va VDD VSS column

* Estimated wire loads of the control and data routes (kit cparasitic,
* ~0.15 fF/um of Metal2): PRE_N, SAE and WR_EN run from the sequencer along
* the 16 columns (~48 um of column pitch plus ~80 um of route): 20 fF each.
* Each D runs ~70 um to its column: 10 fF. The address and the two row
* controls run ~60 um to the decoder (the decoder carries its own column
* wire): 10 fF each.
xwpre PRE_N VSS cparasitic c=20f
xwsae SAE VSS cparasitic c=20f
xwwr WR_EN VSS cparasitic c=20f
xwwl WL_EN VSS cparasitic c=10f
xwbo BOOST_EN VSS cparasitic c=10f
xwa0 A0 VSS cparasitic c=10f
xwa1 A1 VSS cparasitic c=10f
xwa2 A2 VSS cparasitic c=10f
xwa3 A3 VSS cparasitic c=10f
xwd0 D0 VSS cparasitic c=10f
xwd1 D1 VSS cparasitic c=10f
xwd2 D2 VSS cparasitic c=10f
xwd3 D3 VSS cparasitic c=10f
xwd4 D4 VSS cparasitic c=10f
xwd5 D5 VSS cparasitic c=10f
xwd6 D6 VSS cparasitic c=10f
xwd7 D7 VSS cparasitic c=10f
xwd8 D8 VSS cparasitic c=10f
xwd9 D9 VSS cparasitic c=10f
xwd10 D10 VSS cparasitic c=10f
xwd11 D11 VSS cparasitic c=10f
xwd12 D12 VSS cparasitic c=10f
xwd13 D13 VSS cparasitic c=10f
xwd14 D14 VSS cparasitic c=10f
xwd15 D15 VSS cparasitic c=10f
.ends korva_core
