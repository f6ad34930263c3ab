ligain rail start-up and MSB step
.include $ROOT/cells/ligain_dac.spice
.include $ROOT/cells/ligain_ea.spice
.include $ROOT/cells/ligain_pass.spice
.include $ROOT/cells/ligain_sense.spice
.include $ROOT/cells/ligain_decap.spice
.include $ROOT/cells/ligain_gm.spice
.include $ROOT/cells/ligain_rf.spice

.param vsup={vdd}

* supply through the bond wire
vsupply vbond 0 {vsup}
lbond vbond vbw 1n
rbond vbw vdd 0.2

* reference current
iiref 0 iref 20u
riref iref 0 1g
ciref iref 0 2p

* enable at 100 ns, code 0 stepped to 16 at 3 us, test mode off
venable en_s 0 pulse(0 {vsup} 100n 1n 1n 1 2)
renable en_s en 50
vc4 c4_s 0 pulse(0 {vsup} 3u 1n 1n 1 2)
rc4 c4_s c4 50
vc3 c3_s 0 0
rc3 c3_s c3 50
vc2 c2_s 0 0
rc2 c2_s c2 50
vc1 c1_s 0 0
rc1 c1_s c1 50
vc0 c0_s 0 0
rc0 c0_s c0 50
vtst tst_s 0 0
rtst tst_s tst 50

* bias blocks
xdac vdd 0 iref en c4 c3 c2 c1 c0 tst ref vrep nbias ligain_dac
xpass vdd pass_gate pass_out ligain_pass
xsense pass_out rail rail_cmp rail_ea ref 0 ligain_sense
xdecap vdd rail 0 ligain_decap
xea vdd 0 en rail_ea vrep pass_gate nbias ligain_ea

* chain and replica
vmchain rail rail_m 0
xgm g1 d1 d2 vrep 0 ligain_gm
xrf rfin rfout rail_m g1 d1 d2 0 ligain_rf
rsrc rfin 0 50
rload rfout 0 50

* estimated wire loads
cw_rail rail 0 200f
cw_vrep vrep 0 20f
cw_gate pass_gate 0 30f
cw_ref ref 0 20f
cw_pass pass_out 0 100f

.control
set num_threads=1
save v(rail) i(vmchain) v(en) v(vbond)
echo "loop_step: enable at 100 ns, MSB at 3 us"
tran 0.5n 6u 0 0.5n

* start-up to 1% of final
let half = v(vbond)[length(time)-1] / 2
meas tran t_enable when v(en)=half rise=1
meas tran rail_start avg v(rail) from=2.8u to=2.95u
let band1 = abs(v(rail) - rail_start) - 0.01*rail_start
meas tran t_up when band1=0 fall=last from=100n to=2.95u
let startup_us = (t_up - t_enable)*1e6
echo "startup_settle_us = $&startup_us"

* MSB step to 0.1 mV on the rail
meas tran rail_step avg v(rail) from=5.8u to=5.95u
let step_mv = (rail_step - rail_start)*1e3
echo "msb_step_mv = $&step_mv"
let band2 = abs(v(rail) - rail_step) - 1e-4
meas tran t_rail when band2=0 fall=last from=3u to=5.95u
let rail_us = (t_rail - 3.0005e-6)*1e6
echo "msb_rail_settle_us = $&rail_us"

* chain current to the same 0.1 mV, taken as 0.07% at 7 per volt
let chain = i(vmchain)
meas tran chain_step avg chain from=5.8u to=5.95u
let band3 = abs(chain - chain_step) - 7e-4*chain_step
meas tran t_chain when band3=0 fall=last from=3u to=5.95u
let chain_us = (t_chain - 3.0005e-6)*1e6
echo "msb_chain_settle_us = $&chain_us"
.endc
.end
