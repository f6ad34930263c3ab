* ligain_core
.include ligain_gm.spice
.include ligain_pass.spice
.include ligain_dac.spice

.subckt ligain_core vdd vss vss_rf iref en c4 c3 c2 c1 c0 tst ref vrep nbias pass_gate pass_out g1 d1 d2
xgm g1 d1 d2 vrep vss_rf ligain_gm
xpass vdd pass_gate pass_out ligain_pass
xdac vdd vss iref en c4 c3 c2 c1 c0 tst ref vrep nbias ligain_dac
.ends ligain_core
