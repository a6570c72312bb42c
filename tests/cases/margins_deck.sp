* the contention and charge-sharing measures of otkeep_dand2_1 in benches/margins.sp
.meas tran contention_delay_dand2_1_1 trig v(path_dand2_1_1_clk) val='vdd/2' td=10.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=10.000000n rise=1
.meas tran contention_delay_dand2_1_2 trig v(path_dand2_1_1_clk) val='vdd/2' td=26.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=26.000000n rise=1
.meas tran contention_delay_dand2_1_3 trig v(path_dand2_1_1_clk) val='vdd/2' td=42.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=42.000000n rise=1
.meas tran contention_delay_dand2_1_4 trig v(path_dand2_1_1_clk) val='vdd/2' td=58.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=58.000000n rise=1
.meas tran contention_delay_dand2_1_5 trig v(path_dand2_1_1_clk) val='vdd/2' td=74.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=74.000000n rise=1
.meas tran contention_delay_dand2_1_6 trig v(path_dand2_1_1_clk) val='vdd/2' td=90.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=90.000000n rise=1
.meas tran contention_delay_dand2_1_7 trig v(path_dand2_1_1_a) val='vdd/2' td=106.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=106.000000n rise=1
.meas tran contention_delay_dand2_1_8 trig v(path_dand2_1_1_a) val='vdd/2' td=122.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=122.000000n rise=1
.meas tran contention_delay_dand2_1_9 trig v(path_dand2_1_1_a) val='vdd/2' td=138.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=138.000000n rise=1
.meas tran contention_delay_dand2_1_10 trig v(path_dand2_1_1_a) val='vdd/2' td=154.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=154.000000n rise=1
.meas tran contention_delay_dand2_1_11 trig v(path_dand2_1_1_a) val='vdd/2' td=170.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=170.000000n rise=1
.meas tran contention_delay_dand2_1_12 trig v(path_dand2_1_1_a) val='vdd/2' td=186.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=186.000000n rise=1
.meas tran contention_delay_dand2_1_13 trig v(path_dand2_1_1_b) val='vdd/2' td=202.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=202.000000n rise=1
.meas tran contention_delay_dand2_1_14 trig v(path_dand2_1_1_b) val='vdd/2' td=218.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=218.000000n rise=1
.meas tran contention_delay_dand2_1_15 trig v(path_dand2_1_1_b) val='vdd/2' td=234.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=234.000000n rise=1
.meas tran contention_delay_dand2_1_16 trig v(path_dand2_1_1_b) val='vdd/2' td=250.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=250.000000n rise=1
.meas tran contention_delay_dand2_1_17 trig v(path_dand2_1_1_b) val='vdd/2' td=266.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=266.000000n rise=1
.meas tran contention_delay_dand2_1_18 trig v(path_dand2_1_1_b) val='vdd/2' td=282.000000n rise=1 targ v(path_dand2_1_1_x) val='vdd/2' td=282.000000n rise=1
.meas tran glitch_peak_dand2_1_1 max v(stack_dand2_1_1_x) from=7.000000n to=1020.000000n
.meas tran glitch_peak_dand2_1_2 max v(stack_dand2_1_2_x) from=7.000000n to=1020.000000n
.end
