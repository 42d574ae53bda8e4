* va_gen: the trimmed assist level Va = 0.75 V + 10 mV x code (code = TRIM3..TRIM0).
* The rppd string picks its tap (va_string); the five-transistor OTA (va_ota)
* follows it in unity feedback (INN = OUT = VA); the cap_cmim reservoir
* (va_res) holds VA through each access's bitline recharge and sets the loop's
* dominant pole. VREF (1.2 V) feeds only the string and the OTA's 1 uA bias
* reference. Hand-written.
*
* Estimated wire loads (kit cparasitic, about 0.1 fF/um of Metal2 to Metal4):
*   tap  the tree's output to the OTA's gate, about 50 um        5 fF
*   VA   the OTA's output across the reservoir's tile field,
*        about 200 um of wide Metal4 (the tiles sit over the
*        analog blocks and in a strip of their own)              20 fF
.subckt va_gen VREF TRIM0 TRIM1 TRIM2 TRIM3 VA VDD VSS
xstr VREF TRIM0 TRIM1 TRIM2 TRIM3 tap VDD VSS va_string
xota tap VA VA VREF VDD VSS va_ota
xres VA VSS va_res
xwtap tap VSS cparasitic c=5f
xwva VA VSS cparasitic c=20f
.ends va_gen
