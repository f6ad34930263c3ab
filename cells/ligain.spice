* ligain
.include ligain_core.spice
.include ligain_rf.spice
.include ligain_ea.spice
.include ligain_cmp.spice
.include ligain_sense.spice
.include ligain_decap.spice
.include ligain_logic.spice

.subckt ligain vdd vss vss_rf rfin rfout iref clk enable test_en trim4 trim3 trim2 trim1 trim0
+ trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 done vlogic={vdd}
xcore vdd vss vss_rf iref en c4 c3 c2 c1 c0 tst ref vrep nbias pass_gate pass_out g1 d1 d2 ligain_core
xrf rfin rfout rail g1 d1 d2 vss_rf ligain_rf
xea vdd vss en rail_ea vrep pass_gate nbias ligain_ea
xcmp vdd vss tst ref rail_cmp cmp nbias ligain_cmp
xsense pass_out rail rail_cmp rail_ea ref vss ligain_sense
xdecap vdd rail vss ligain_decap
xlogic vdd vss clk enable test_en trim4 trim3 trim2 trim1 trim0 cmp
+ c4 c3 c2 c1 c0 tst en trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 done ligain_logic vlogic={vlogic}

* estimated wire loads
cw_rail rail vss 200f
cw_vrep vrep vss 20f
cw_gate pass_gate vss 30f
cw_ref ref vss 20f
cw_pass pass_out vss 100f
.ends ligain
