* korva-bank trim table: trim_code (0 to 15, Va = 0.75 V + 10 mV x code) for
* the process corner that a deck runs at, from the corner parameter process_no
* (0 tt, 1 ss, 2 ff, 3 sf, 4 fs).
*
* NOT YET PICKED: every process carries code 8, a placeholder, until the
* transistor sweep of snm_read and write_margin over the 16 codes is run and
* recorded here.
*
* trim_sweep_code: -1 takes the table; 0 to 15 forces that code, for the trim
* sweep (signoff sim ... --at trim_sweep_code=0,1,...,15).
.param trim_sweep_code = -1
.param trim_table = {process_no == 0 ? 8 : 8}
.param trim_code = {trim_sweep_code >= 0 ? trim_sweep_code : trim_table}
* The four TRIM bits of trim_code, for the benches' TRIM drivers.
.param trim_b0 = {trim_code - 2*floor(trim_code/2)}
.param trim_b1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b3 = {floor(trim_code/8)}
