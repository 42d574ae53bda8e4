* Test input: a trim table in the form that trim/production.py types, its figures made up, the fs block without its common window (the datasheet must refuse it).
.param trim_sweep_code = -1
*
* ---- tt (process_no 0): code 7
* Codes that all three dies pass: 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15.
* Common window 0 to 15, middle 7.5: code 7.
*
* ---- ss (process_no 1): code 8
* Codes that all three dies pass: 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15.
* Common window 1 to 15, middle 8: code 8.
*
* ---- ff (process_no 2): code 6
* Codes that all three dies pass: 0 1 2 3 4 5 6 7 8 9 10 11 12 13.
* Common window 0 to 13, middle 6.5: code 6.
*
* ---- sf (process_no 3): code 7
* Codes that all three dies pass: 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15.
* Common window 0 to 15, middle 7.5: code 7.
*
* ---- fs (process_no 4): code 9
* Codes that all three dies pass: 3 4 5 6 7 8 9 10 11 12 13 14 15.
