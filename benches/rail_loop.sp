ligain rail loop
.include $ROOT/cells/ligain.spice

* trim controller for ligain_logic
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p

* analog blocks of ligain, with the amplifier's rail input broken out to xin
.subckt loop_fixture vdd en c4 c3 c2 c1 c0 tst cmp rail_ea xin

* supply through the bond wire
vsupply vbond 0 {vdd}
lbond vbond vbw 1n
rbond vbw vdd 0.2

* reference current
iiref 0 iref 20u
riref iref 0 1g
ciref iref 0 2p

* RF ports terminated
rsrc rfin 0 50
rload rfout 0 50

* package grounds, each its own downbonds to the exposed paddle
lgnd vss vss_pad 0.2n
rgnd vss_pad 0 0.05
lgnd_rf vss_rf vss_rf_pad 0.2n
rgnd_rf vss_rf_pad 0 0.05

xcore vdd vss vss_rf iref en c4 c3 c2 c1 c0 tst ref vrep nbias pass_gate pass_out g1 d1 d2 ligain_core
xrf rfin rfout rail g1 d1 d2 vss_rf ligain_rf
xea vdd vss en xin vrep pass_gate nbias ligain_ea
xcmp vdd vss tst ref rail_cmp cmp nbias ligain_cmp
xsense pass_out rail rail_cmp rail_ea ref vss ligain_sense
xdecap vdd rail vss ligain_decap

* estimated wire loads
cw_rail rail vss 200f
cw_vrep vrep vss 20f
cw_gate pass_gate vss 30f
cw_ref ref vss 20f
cw_pass pass_out vss 100f

* loop break
* The loop is broken at the amplifier's sense tap. The 1 kH choke closes the loop at DC only, and the
* 1 F capacitor drives xin alone in AC. The drive
* is held against vss_rf, not board ground or vss, because the replica that sets vrep rides on vss_rf:
* a drive on another ground moves the amplifier's input against vrep with the chain current's drop in
* vss_rf's 0.05 ohm, which closes a loop of about unity gain at 10 kHz around the break.
lbreak rail_ea xin 1k
cinject xin inject 1
vinject inject vss_rf dc 0 ac 1
.ends loop_fixture

* digital pins from 50 ohm sources, normal mode, trim code 0
vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_s clk 50
venable enable_s 0 {vdd}
renable enable_s enable 50
vtest test_s 0 0
rtest test_s test_en 50
vtrim4 trim4_s 0 0
rtrim4 trim4_s trim4 50
vtrim3 trim3_s 0 0
rtrim3 trim3_s trim3 50
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 50
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 50
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 50

* Both codes share one ligain_logic, because d_cosim runs once a process. The copy at code 31
* takes the complement of the logic's code outputs through kit inverters.
xlogic vdd_low 0 clk enable test_en trim4 trim3 trim2 trim1 trim0 cmp_low
+ c4 c3 c2 c1 c0 tst en q4 q3 q2 q1 q0 done ligain_logic
cq4 q4 0 1p
cq3 q3 0 1p
cq2 q2 0 1p
cq1 q1 0 1p
cq0 q0 0 1p
cdone done 0 1p
xinv4 c4 0 0 vdd_high vdd_high c4_high sky130_fd_sc_hd__inv_2
xinv3 c3 0 0 vdd_high vdd_high c3_high sky130_fd_sc_hd__inv_2
xinv2 c2 0 0 vdd_high vdd_high c2_high sky130_fd_sc_hd__inv_2
xinv1 c1 0 0 vdd_high vdd_high c1_high sky130_fd_sc_hd__inv_2
xinv0 c0 0 0 vdd_high vdd_high c0_high sky130_fd_sc_hd__inv_2

* code 0 and code 31
xlow vdd_low en c4 c3 c2 c1 c0 tst cmp_low rail_low xin_low loop_fixture
xhigh vdd_high en c4_high c3_high c2_high c1_high c0_high tst cmp_high rail_high xin_high loop_fixture
ccmp_high cmp_high 0 5f

.control
set num_threads=1
save v(rail_low) v(xin_low) v(rail_high) v(xin_high) v(xlow.vss_rf) v(xhigh.vss_rf)
echo "rail_loop: loop gain at codes 0 and 31"
ac dec 40 1k 1g

* Start the crossing at no margin. A loop without a 0 dB crossing regulates nothing, and a failed
* meas keeps the value it had before.
let ugf_low = 0
let phu_low = -180
let ugf_high = 0
let phu_high = -180

* loop gain T = -rail/xin against vss_rf, code 0
let loop_low = -(v(rail_low)-v(xlow.vss_rf))/(v(xin_low)-v(xlow.vss_rf))
let db_low = db(loop_low)
let ph_low = 180/pi*cph(loop_low)
meas ac ugf_low when db_low=0 fall=1
meas ac phu_low find ph_low when db_low=0 fall=1
meas ac ph10k_low find ph_low at=10e3
meas ac gain10k_low find db_low at=10e3
let pm_low = 180 + phu_low
let ugf_mhz_low = ugf_low/1e6
echo "ugf_mhz_code0 = $&ugf_mhz_low"
echo "loop_gain_10k_db_code0 = $&gain10k_low"
echo "loop_phase_10k_deg_code0 = $&ph10k_low"
echo "pm_deg_code0 = $&pm_low"

* code 31
let loop_high = -(v(rail_high)-v(xhigh.vss_rf))/(v(xin_high)-v(xhigh.vss_rf))
let db_high = db(loop_high)
let ph_high = 180/pi*cph(loop_high)
meas ac ugf_high when db_high=0 fall=1
meas ac phu_high find ph_high when db_high=0 fall=1
meas ac ph10k_high find ph_high at=10e3
meas ac gain10k_high find db_high at=10e3
let pm_high = 180 + phu_high
let ugf_mhz_high = ugf_high/1e6
echo "ugf_mhz_code31 = $&ugf_mhz_high"
echo "loop_gain_10k_db_code31 = $&gain10k_high"
echo "loop_phase_10k_deg_code31 = $&ph10k_high"
echo "pm_deg_code31 = $&pm_high"

* worst margin and the phase at 10 kHz farthest from zero
let pm_worst = pm_low
if pm_high < pm_low
  let pm_worst = pm_high
end
let ph10k_worst = ph10k_low
if abs(ph10k_high) > abs(ph10k_low)
  let ph10k_worst = ph10k_high
end

* Negative feedback shows a loop-gain phase between -135 and +45 degrees and over 20 dB of
* gain at 10 kHz. Anything else is a sign error, so its margin is thrown away.
let failed = 0
if ph10k_worst < -135
  let failed = 1
end
if ph10k_worst > 45
  let failed = 1
end
if gain10k_low < 20
  let failed = 1
end
if gain10k_high < 20
  let failed = 1
end
if failed > 0
  echo "sign check: the loop gain at 10 kHz shows no negative feedback, so the margin counts as 0"
  let pm_worst = 0
end
echo "lg_phase_10k_deg = $&ph10k_worst"
echo "pm_deg = $&pm_worst"
.endc
.end
