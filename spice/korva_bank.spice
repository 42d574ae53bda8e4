* korva_bank: the macro. The sequencer (korva_seq, sg13g2_stdcell cells from
* rtl/korva_seq.sv) and the analog core (korva_core), and nothing else; both
* on the one VDD. Hand-written.
.subckt korva_bank CLK RST_N REQ WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ TRIM0 TRIM1 TRIM2 TRIM3 VREF
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ READY VDD VSS

xseq CLK RST_N REQ WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pre_n boost_en wl_en wr_en sae READY VDD VSS korva_seq

xcore VREF TRIM0 TRIM1 TRIM2 TRIM3 a0 a1 a2 a3
+ pre_n boost_en wl_en wr_en sae
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS korva_core
.ends korva_bank
