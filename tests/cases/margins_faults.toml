[[fault]]
name = "keeper_removed_keeper_hold"
patch = "tests/faults/keeper_removed.patch"
build = "make rebuild"
fails = "spec:keeper_hold_dor8_2"

[[fault]]
name = "keeper_removed_noise_hold"
patch = "tests/faults/keeper_removed.patch"
build = "make rebuild"
fails = "spec:noise_droop_dor4_1"

[[fault]]
name = "keeper_halved_charge_sharing"
patch = "tests/faults/keeper_halved.patch"
build = "make rebuild"
fails = "spec:charge_sharing_dand4_1"

[[fault]]
name = "keeper_halved_noise_hold"
patch = "tests/faults/keeper_halved.patch"
build = "make rebuild"
fails = "spec:noise_droop_dor8_2"
