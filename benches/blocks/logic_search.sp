* logic_search

* supply through the bond wire
vsupply vdd_pin 0 {vdd}
lbond vdd_pin vdd_bond 1n
rbond vdd_bond vdd 0.2

* reference current and its diode
* The diode stands in for the nbias reference of ligain_dac (nfet_01v8, w 20, l 10, 20 uA).
iiref vdd nbias 20u
rirefsrc vdd nbias 1g
cirefsrc vdd nbias 2p
xmdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* digital pins from 50 ohm sources with 1 ns edges
* The first search starts at 0.5 us, and the second starts at 8 us and is aborted at 10 us.
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
venable enable_src 0 pwl(0 0 225n 0 226n {vdd})
vtest test_src 0 pwl(0 0 525n 0 526n {vdd} 7.625u {vdd} 7.626u 0 8.025u 0 8.026u {vdd} 10.025u {vdd} 10.026u 0)
rclk clk_src clk 50
renable enable_src enable 50
rtest test_src test_en 50
vtrim trim_src 0 0
rt4 trim_src t4 50
rt3 trim_src t3 50
rt2 trim_src t2 50
rt1 trim_src t1 50
rt0 trim_src t0 50

* bias loop stand-in
* The chain draws scale * (4.08 mA + code * 0.12 mA) and settles with a 60 ns time constant.
* Scale 0.9099 puts the trip point half an LSB above code 21, and 1.1348 half an LSB above
* code 10 for the aborted search.
vscale scale 0 pwl(0 0.9099 7.8u 0.9099 7.801u 1.1348)
bcode code 0 v = 16 * (v(c4) > v(vdd) / 2) + 8 * (v(c3) > v(vdd) / 2) + 4 * (v(c2) > v(vdd) / 2)
+ + 2 * (v(c1) > v(vdd) / 2) + (v(c0) > v(vdd) / 2)
btarget target 0 v = v(scale) * (4.08 + v(code) * 0.12)
rsettle target settled 1k
csettle settled 0 60p
bchain rail 0 i = v(settled) * 1m
vpass pass_out 0 1.05
icopy ref 0 20u

* blocks under test
xsense pass_out rail rail_cmp rail_ea ref 0 ligain_sense
xcmp vdd 0 tst ref rail_cmp cmp nbias ligain_cmp
* controller model, with the path that signoff fills in
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p

xlogic vdd 0 clk enable test_en t4 t3 t2 t1 t0 cmp c4 c3 c2 c1 c0 tst en
+ q4 q3 q2 q1 q0 done ligain_logic

* pin loads
cc4 c4 0 20f
cc3 c3 0 20f
cc2 c2 0 20f
cc1 c1 0 20f
cc0 c0 0 20f
cq4 q4 0 2p
cq3 q3 0 2p
cq2 q2 0 2p
cq1 q1 0 2p
cq0 q0 0 2p
cdone done 0 2p

.control
echo logic_search: transient of 11 us
save v(vdd) v(c4) v(c3) v(c2) v(c1) v(c0) v(q4) v(q3) v(q2) v(q1) v(q0) v(done) v(test_en) v(cmp)
tran 1n 11u
let vhalf = v(vdd)[0] / 2
set vhalf = $&vhalf

* read the first result before the search is started again
meas tran done_level_first find v(done) at=7.5u
meas tran q4_first find v(q4) at=7.5u
meas tran q3_first find v(q3) at=7.5u
meas tran q2_first find v(q2) at=7.5u
meas tran q1_first find v(q1) at=7.5u
meas tran q0_first find v(q0) at=7.5u
meas tran done_time when v(done)=$vhalf rise=1
let done_first = done_level_first gt vhalf
let code_found = 16 * (q4_first gt vhalf) + 8 * (q3_first gt vhalf) + 4 * (q2_first gt vhalf) + 2 * (q1_first gt vhalf) + (q0_first gt vhalf)
let code_expected = floor((6.06 / 0.9099 - 4.08) / 0.12)
let code_error = code_found - code_expected
let search_us = (done_time - 526n) * 1e6
print done_first code_found code_expected code_error search_us

* check the aborted search
meas tran done_level_abort find v(done) at=10.9u
meas tran q4_abort find v(q4) at=10.9u
meas tran q3_abort find v(q3) at=10.9u
meas tran q2_abort find v(q2) at=10.9u
meas tran q1_abort find v(q1) at=10.9u
meas tran q0_abort find v(q0) at=10.9u
let done_after_abort = done_level_abort gt vhalf
let code_after_abort = 16 * (q4_abort gt vhalf) + 8 * (q3_abort gt vhalf) + 4 * (q2_abort gt vhalf) + 2 * (q1_abort gt vhalf) + (q0_abort gt vhalf)
print done_after_abort code_after_abort
.endc
.end
