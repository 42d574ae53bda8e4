* korva-bank trim table: trim_code (0 to 15, Va = 0.75 V + 10 mV x code) for
* the process corner that a deck runs at, from the corner parameter process_no
* (0 tt, 1 ss, 2 ff, 3 sf, 4 fs).
*
* tt: code 7, picked by a transistor sweep (schematic) of snm_read and
* write_margin over the 16 codes at 27 C, 1.2 V, each bench taking the worse
* of idle Va and idle Va - 40 mV (R1):
*
*   signoff sim signoff/korva.toml snm_read write_margin --corner tt --samples 0
*     --at trim_sweep_code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
*
* A code passes when snm_mv >= 120 mV (the specification's read SNM) and
* wm_mv >= 50 mV (its write margin, taken here without mismatch). Figures in
* mV; Va is va_gen's operating point at the code; SNM and WM at idle / busy:
*
*   code  Va      SNM idle busy   WM idle busy   passes
*    0    747.4   252.2  252.7   747.5  707.5   yes
*    1    757.1   252.0  252.7   757.1  717.1   yes
*    2    766.6   251.6  252.7   766.7  726.7   yes
*    3    776.4   251.3  252.5   776.3  736.3   yes
*    4    785.9   250.9  252.3   785.9  745.9   yes
*    5    795.4   250.6  252.0   795.4  755.5   yes
*    6    805.0   250.2  251.7   762.6  765.0   yes
*    7    814.6   249.8  251.4   728.6  774.6   yes
*    8    824.2   249.4  251.0   708.5  784.2   yes
*    9    833.7   249.1  250.6   693.4  793.7   yes
*   10    843.3   248.7  250.3   680.3  773.4   yes
*   11    852.9   248.3  249.9   668.4  733.1   yes
*   12    862.4   247.9  249.5   657.8  711.8   yes
*   13    871.9   247.5  249.1   647.3  696.0   yes
*   14    881.5   247.2  248.7   637.6  682.6   yes
*   15    891.0   246.8  248.4   628.0  670.5   yes
*
* The passing window is 0 to 15; its middle is 7.5, and the lower of the two
* middle codes is taken (a lower Va leaks and spends less). Where the write
* margin equals Va, the cell on Va with its wordline high flips with the low
* bitline still at Va: it writes without any pull.
*
* ss, ff, sf, fs: NOT YET PICKED. They carry the tt code until the production
* procedure (make trim) picks each process's code at 1.08 V and 27 C.
*
* trim_sweep_code: -1 takes the table; 0 to 15 forces that code, for a sweep.
.param trim_sweep_code = -1
.param trim_table = {process_no == 0 ? 7 : 7}
.param trim_code = {trim_sweep_code >= 0 ? trim_sweep_code : trim_table}
* The four TRIM bits of trim_code, for the benches' TRIM drivers.
.param trim_b0 = {trim_code - 2*floor(trim_code/2)}
.param trim_b1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b3 = {floor(trim_code/8)}
