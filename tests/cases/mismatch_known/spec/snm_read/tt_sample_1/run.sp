.param process_no=0
.param trim_sweep_code = -1
.param trim_table = {process_no == 0 ? 6 : process_no == 1 ? 9 : 1/0}
.param process_no=0
