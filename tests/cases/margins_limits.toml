[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_125"
process = "ff"
vdd = 1.95
temp = 125

[[spec]]
name = "keeper_hold_dor8_2"
figure = "margins.droop_pct_dor8_2"
max = 10
corners = ["ff_125"]
reason = "keeper hold is specified at the ff corner and 125 C"
