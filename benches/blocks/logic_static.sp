* logic_static

* supply through the bond wire
vsupply vdd_pin 0 {vdd}
lbond vdd_pin vdd_bond 1n
rbond vdd_bond vdd 0.2

* digital pins from 50 ohm sources: enable high, test_en low, trim 10110
venable enable_src 0 {vdd}
vtest test_src 0 0
vclk clk_src 0 0
vt4 t4_src 0 {vdd}
vt3 t3_src 0 0
vt2 t2_src 0 {vdd}
vt1 t1_src 0 {vdd}
vt0 t0_src 0 0
renable enable_src enable 50
rtest test_src test_en 50
rclk clk_src clk 50
rt4 t4_src t4 50
rt3 t3_src t3 50
rt2 t2_src t2 50
rt1 t1_src t1 50
rt0 t0_src t0 50

* comparator output held low, as while the comparator is off
xcmpdrv vdd 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1

* controller model, with the path that signoff fills in
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p

xlogic vdd 0 clk enable test_en t4 t3 t2 t1 t0 cmp c4 c3 c2 c1 c0 tst en
+ q4 q3 q2 q1 q0 done ligain_logic

* DAC switch gates as the load
cc4 c4 0 20f
cc3 c3 0 20f
cc2 c2 0 20f
cc1 c1 0 20f
cc0 c0 0 20f
ctst tst 0 20f
cen en 0 50f

* three-port with switches on c4 and c3, to show what code the .sp operating point sees
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
vport3 p3 0 dc 0 ac 1 portnum 3 z0 50
xmswitch4 p1 c4 p2 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmswitch3 p1 c3 p3 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
* Run a single analysis, because d_cosim cannot start its simulation a second time in one run.
echo logic_static: .sp analysis with trim 10110
sp lin 3 0.1g 0.3g
let s21_c4_db = db(s_2_1[1])
let s31_c3_db = db(s_3_1[1])
print s21_c4_db s31_c3_db
.endc
.end
