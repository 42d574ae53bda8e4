* korva-bank model deck: Va at each trim code, from va_gen's operating point.
*
* va_gen fed as the macro feeds it (as in snm_read): TRIM through kit
* inverters, VREF through 5 kOhm. model/korva_model.py sets each code's TRIM
* inputs (alter vntrimK) and reads v(va) from an .op at each code.

.include ../../spice/va_gen.spice

vdds vdd 0 {vsup}
vref vref_src 0 {vref}
rref vref_src vref 5k
vntrim0 ntrim0 0 {vsup}
vntrim1 ntrim1 0 {vsup}
vntrim2 ntrim2 0 {vsup}
vntrim3 ntrim3 0 {vsup}
xit0 trim0 ntrim0 vdd 0 sg13g2_inv_1
xit1 trim1 ntrim1 vdd 0 sg13g2_inv_1
xit2 trim2 ntrim2 vdd 0 sg13g2_inv_1
xit3 trim3 ntrim3 vdd 0 sg13g2_inv_1
xva vref trim0 trim1 trim2 trim3 va vdd 0 va_gen
