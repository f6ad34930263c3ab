ligain rail loop
.include $ROOT/cells/ligain.spice

* trim controller for ligain_logic
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p

.param vsup={vdd} b4=0 b3=0 b2=0 b1=0 b0=0

* supply through the bond wire
vsupply vbond 0 {vsup}
lbond vbond vbw 1n
rbond vbw vdd 0.2

* reference current
iiref 0 iref 20u
riref iref 0 1g
ciref iref 0 2p

* digital pins from 50 ohm sources, normal mode
vclk clk_s 0 pulse(0 {vsup} 50n 1n 1n 49n 100n)
rclk clk_s clk 50
venable enable_s 0 {vsup}
renable enable_s enable 50
vtest test_s 0 0
rtest test_s test_en 50
vtrim4 trim4_s 0 {b4*vsup}
rtrim4 trim4_s trim4 50
vtrim3 trim3_s 0 {b3*vsup}
rtrim3 trim3_s trim3 50
vtrim2 trim2_s 0 {b2*vsup}
rtrim2 trim2_s trim2 50
vtrim1 trim1_s 0 {b1*vsup}
rtrim1 trim1_s trim1 50
vtrim0 trim0_s 0 {b0*vsup}
rtrim0 trim0_s trim0 50

* RF ports terminated
rsrc rfin 0 50
rload rfout 0 50

* the blocks of ligain, with the amplifier's rail input broken out to xin
xcore vdd 0 iref en c4 c3 c2 c1 c0 tst ref vrep nbias pass_gate pass_out g1 d1 d2 ligain_core
xrf rfin rfout rail g1 d1 d2 0 ligain_rf
xea vdd 0 en xin vrep pass_gate nbias ligain_ea
xcmp vdd 0 tst ref rail cmp nbias ligain_cmp
xsense pass_out rail ref ligain_sense
xdecap vdd rail 0 ligain_decap
xlogic vdd 0 clk enable test_en trim4 trim3 trim2 trim1 trim0 cmp
+ c4 c3 c2 c1 c0 tst en q4 q3 q2 q1 q0 done ligain_logic
cq4 q4 0 1p
cq3 q3 0 1p
cq2 q2 0 1p
cq1 q1 0 1p
cq0 q0 0 1p
cdone done 0 1p

* estimated wire loads
cw_rail rail 0 200f
cw_vrep vrep 0 20f
cw_gate pass_gate 0 30f
cw_ref ref 0 20f
cw_pass pass_out 0 100f

* loop break
* The 1 kH choke closes the loop at DC only, and the 1 F capacitor drives xin alone in AC.
lbreak rail xin 1k
cinject xin inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save v(rail) v(xin) v(vrep) v(pass_gate)
let pm_worst = 1000
let ph10k_worst = 0
let ugf_code0 = 0
let ugf_code31 = 0
let failed = 0

foreach code 0 31
  * set the trim pins
  if $code = 0
    alterparam b4 = 0
    alterparam b3 = 0
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
  else
    alterparam b4 = 1
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  echo "rail_loop: code $code"

  * operating point
  op
  let rail_dc = v(rail)
  let vrep_dc = v(vrep)
  let gate_dc = v(pass_gate)
  echo "rail_v_code$code = $&rail_dc"
  echo "vrep_v_code$code = $&vrep_dc"
  echo "pass_gate_v_code$code = $&gate_dc"

  * loop gain T = -rail/xin
  ac dec 40 1k 1g
  let loop = -v(rail)/v(xin)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac ph_ugf find loop_ph when loop_db=0 fall=1
  meas ac ph_10k find loop_ph at=10e3
  meas ac gain_10k find loop_db at=10e3
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf/1e6
  echo "ugf_mhz_code$code = $&ugf_mhz"
  echo "loop_gain_10k_db_code$code = $&gain_10k"
  echo "loop_phase_10k_deg_code$code = $&ph_10k"
  echo "pm_deg_code$code = $&pm"

  * Negative feedback shows a loop-gain phase between -135 and +45 degrees at 10 kHz.
  * Anything else is a sign error, and its margin is thrown away.
  if ph_10k < -135
    let failed = 1
  end
  if ph_10k > 45
    let failed = 1
  end
  if gain_10k < 20
    let failed = 1
  end
  if pm < pm_worst
    let pm_worst = pm
  end
  if abs(ph_10k) > abs(ph10k_worst)
    let ph10k_worst = ph_10k
  end
  destroy all
end

if failed > 0
  echo "error: the loop gain at 10 kHz does not show negative feedback"
  let pm_worst = 0
end
echo "lg_phase_10k_deg = $&ph10k_worst"
echo "pm_deg = $&pm_worst"
.endc
.end
