* two measures of each kind for one cell
.meas tran contention_delay_dand2_1_1 trig v(clk_c) val='vdd/2' rise=1 targ v(path_dand2_1_1_x) val='vdd/2' rise=1
.meas tran contention_delay_dand2_1_2 trig v(clk_c) val='vdd/2' rise=1 targ v(path_dand2_1_2_x) val='vdd/2' rise=1
.meas tran glitch_peak_dand2_1_1 max v(stack_dand2_1_1_x) from=7n to=1020n
.meas tran glitch_peak_dand2_1_2 max v(stack_dand2_1_2_x) from=7n to=1020n
.end
