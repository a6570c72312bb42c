[[spec]]
name = "precharge_dor8_2"
figure = "margins.precharge_pct_dor8_2"
