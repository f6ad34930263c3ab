* cmp_offset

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

* enable from a 50 ohm source
ven en_src 0 {vdd}
ren en_src en 50

* inputs: inn at the rail, inp offset from it
vcm inn 0 0.9
vdiff inp inn 0

xcmp vdd 0 en inp inn out nbias ligain_cmp
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

.control
echo cmp_offset: sweeps at three common modes
op
let vhalf = v(vdd) / 2
set vhalf = $&vhalf

dc vdiff -4m 4m 10u
meas dc trip_mid when v(out)=$vhalf
let offset_mv = trip_mid * 1000
print offset_mv

alter vcm dc=0.85
dc vdiff -4m 4m 10u
meas dc trip_low when v(out)=$vhalf
let offset_low_cm_mv = trip_low * 1000
print offset_low_cm_mv

alter vcm dc=1.0
dc vdiff -4m 4m 10u
meas dc trip_high when v(out)=$vhalf
let offset_high_cm_mv = trip_high * 1000
print offset_high_cm_mv
.endc
.end
