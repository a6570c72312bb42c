* two measures and a leakage current
.control
op
let l_otkeep_dand2_1_leak_low0 = -i(vp_otkeep_dand2_1_leak_low0)
print l_otkeep_dand2_1_leak_low0
tran 10p 30n 0 100p
meas tran d_kit_dand2_1_A_5_rise trig v(A_kit_dand2_1_A_5) val=0.9 rise=1 targ v(x_kit_dand2_1_A_5) val=0.9 rise=1
meas tran d_kit_dand2_1_A_5_fall trig v(A_kit_dand2_1_A_5) val=0.9 fall=1 targ v(x_kit_dand2_1_A_5) val=0.9 fall=1
.endc
.end
