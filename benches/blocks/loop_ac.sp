ligain rail loop
.include $ROOT/cells/ligain_dac.spice
.include $ROOT/cells/ligain_ea.spice
.include $ROOT/cells/ligain_pass.spice
.include $ROOT/cells/ligain_sense.spice
.include $ROOT/cells/ligain_decap.spice
.include $ROOT/cells/ligain_gm.spice
.include $ROOT/cells/ligain_rf.spice

.param vsup={vdd} code=0

* supply through the bond wire
vsupply vbond 0 {vsup}
lbond vbond vbw 1n
rbond vbw vdd 0.2

* reference current
iiref 0 iref 20u
riref iref 0 1g
ciref iref 0 2p

* code and enable from 50 ohm sources, test mode off
venable en_s 0 {vsup}
renable en_s en 50
vc4 c4_s 0 {vsup*floor(code/16)}
rc4 c4_s c4 50
vc3 c3_s 0 {vsup*(floor(code/8)-2*floor(code/16))}
rc3 c3_s c3 50
vc2 c2_s 0 {vsup*(floor(code/4)-2*floor(code/8))}
rc2 c2_s c2 50
vc1 c1_s 0 {vsup*(floor(code/2)-2*floor(code/4))}
rc1 c1_s c1 50
vc0 c0_s 0 {vsup*(code-2*floor(code/2))}
rc0 c0_s c0 50
vtst tst_s 0 0
rtst tst_s tst 50

* bias blocks
xdac vdd 0 iref en c4 c3 c2 c1 c0 tst ref vrep nbias ligain_dac
xpass vdd pass_gate pass_out ligain_pass
xsense pass_out rail rail_cmp rail_ea ref 0 ligain_sense
xdecap vdd rail 0 ligain_decap
xea vdd 0 en xin vrep pass_gate nbias ligain_ea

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

* loop break at the amplifier's sense tap
lbreak rail_ea xin 1k
cinject xin inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
let pm_worst = 1000

foreach k 0 31
  alterparam code = $k
  reset
  echo "loop_ac: code $k"
  op
  let chain_ma = i(vmchain)*1e3
  let gate_v = v(pass_gate)
  let across_v = v(vdd) - v(pass_out)
  echo "chain_ma_code$k = $&chain_ma"
  echo "pass_gate_v_code$k = $&gate_v"
  echo "pass_vsd_v_code$k = $&across_v"
  ac dec 40 1k 1g
  let loop = -v(rail_ea)/v(xin)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac ph_ugf find loop_ph when loop_db=0 fall=1
  meas ac ph_10k find loop_ph at=10e3
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf/1e6
  echo "ugf_mhz_code$k = $&ugf_mhz"
  echo "loop_phase_10k_deg_code$k = $&ph_10k"
  echo "pm_deg_code$k = $&pm"
end
.endc
.end
