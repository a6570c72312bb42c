* dyn capacitance of otkeep_dao21_1 and otkeep_doa22_1 in both orientations at tt_27

* The kit's library selects a corner by .lib section, and ngspice expands
* $PDK_ROOT in the path itself.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* studies/orientation.tcl runs this deck in its run folder with signoff's
* start-up file (num_threads=1, ngbehavior=hsa) and writes there these
* copies of build/extracted with dyn added as the last port.
.include otkeep_dao21_1.spice
.include otkeep_dao21_1_flip.spice
.include otkeep_doa22_1.spice
.include otkeep_doa22_1_flip.spice

.temp 27
.param vdd=1.8 charge=1u
.option seed=1

* signoff's transient options, with abstol a thousandth of the charging
* current as signoff sets it
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1n

* supplies and inputs
vpwr vpwr 0 {vdd}
vlow low 0 0

* CLK high turns the precharge pfet off and the foot on, so foot sits at
* VGND instead of floating beside dyn.
vclk clk 0 {vdd}

* X is held at VDD so that the keeper stays off and the inverter's Miller
* coupling to X is a fixed capacitance as dyn rises.
vx x 0 {vdd}

* cells
xdao21_chosen low low low clk 0 0 vpwr vpwr x dyn_dao21_chosen otkeep_dao21_1
xdao21_flip low low low clk 0 0 vpwr vpwr x dyn_dao21_flip otkeep_dao21_1_flip
xdoa22_chosen low low low low clk 0 0 vpwr vpwr x dyn_doa22_chosen otkeep_doa22_1
xdoa22_flip low low low low clk 0 0 vpwr vpwr x dyn_doa22_flip otkeep_doa22_1_flip

* With every device off dyn would settle wherever leakage balances, so it
* starts at 0 V.
idao21_chosen 0 dyn_dao21_chosen {charge}
idao21_flip 0 dyn_dao21_flip {charge}
idoa22_chosen 0 dyn_doa22_chosen {charge}
idoa22_flip 0 dyn_doa22_flip {charge}
.ic v(dyn_dao21_chosen)=0 v(dyn_dao21_flip)=0 v(dyn_doa22_chosen)=0 v(dyn_doa22_flip)=0

* an nfet of the pull-down's size, all terminals grounded, whose junction
* parameters showmod prints for the hand calculation
xjunction 0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* C = Q / dV from 10% to 90% of VDD, Q being the charge current times the time
.tran 1p 30n 0 5p
.meas tran t10_dao21_chosen when v(dyn_dao21_chosen)='0.1*vdd' rise=1
.meas tran t90_dao21_chosen when v(dyn_dao21_chosen)='0.9*vdd' rise=1
.meas tran t10_dao21_flip when v(dyn_dao21_flip)='0.1*vdd' rise=1
.meas tran t90_dao21_flip when v(dyn_dao21_flip)='0.9*vdd' rise=1
.meas tran t10_doa22_chosen when v(dyn_doa22_chosen)='0.1*vdd' rise=1
.meas tran t90_doa22_chosen when v(dyn_doa22_chosen)='0.9*vdd' rise=1
.meas tran t10_doa22_flip when v(dyn_doa22_flip)='0.1*vdd' rise=1
.meas tran t90_doa22_flip when v(dyn_doa22_flip)='0.9*vdd' rise=1
.meas tran c_dyn_dao21_chosen_ff param='1e15*charge*(t90_dao21_chosen-t10_dao21_chosen)/(0.8*vdd)'
.meas tran c_dyn_dao21_flip_ff param='1e15*charge*(t90_dao21_flip-t10_dao21_flip)/(0.8*vdd)'
.meas tran c_dyn_doa22_chosen_ff param='1e15*charge*(t90_doa22_chosen-t10_doa22_chosen)/(0.8*vdd)'
.meas tran c_dyn_doa22_flip_ff param='1e15*charge*(t90_doa22_flip-t10_doa22_flip)/(0.8*vdd)'

* Quit after showmod, because batch mode would otherwise run the transient
* a second time.
.control
run
showmod m.xjunction.msky130_fd_pr__nfet_01v8 : cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs tcj tcjsw tcjswg tpb tpbsw tpbswg tnom permod dwj xw
quit
.endc

.end
