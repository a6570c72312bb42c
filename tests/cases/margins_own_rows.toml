[[spec]]
name = "precharge_dor8_2"
figure = "margins.precharge_pct_dor8_2"
min = 99

[[spec]]
name = "noise_droop_dor8_2"
figure = "noise.droop_pct_dor8_2"
max = 10
