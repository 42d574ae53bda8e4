* model test case: a trim table as trim/codes.spice writes it, codes 7, 6, 8, 5, 9
.param trim_table = {process_no == 0 ? 7 : process_no == 1 ? 6 : process_no == 2 ? 8 : process_no == 3 ? 5 : process_no == 4 ? 9 : 1/0}
