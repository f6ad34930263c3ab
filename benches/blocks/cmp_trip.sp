ligain_cmp input offset of the block alone
.include $ROOT/cells/ligain_cmp.spice

* supply through the bond wire
vsupply vdd_pin 0 {vdd}
lbond vdd_pin vdd_bond 1n
rbond vdd_bond vdd 0.2

* package ground
lground vss vss_pad 0.2n
rground vss_pad 0 0.05

* nbias from a diode on the 20 uA reference, as ligain_dac makes it
iiref vdd nbias 20u
rirefsrc vdd nbias 1g
cirefsrc vdd nbias 2p
xmdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* enable from a 50 ohm source
ven en_src 0 {vdd}
ren en_src en 50

* inn at the rail's level, inp swept about it
vcm inn 0 0.9
vdiff inp inn 0

xdut vdd vss en inp inn out nbias ligain_cmp
xload out vss vss vdd vdd load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
echo "cmp_trip: operating point, a coarse sweep of 5 mV either side of inn, then a fine one about the trip"
op
let vhalf = v(vdd) / 2
set vhalf = $&vhalf
dc vdiff -5m 5m 100u
meas dc coarse when v(out)=$vhalf
let low = coarse - 150u
let high = coarse + 150u
set low = $&low
set high = $&high
dc vdiff $low $high 5u
meas dc trip when v(out)=$vhalf
let offset_mv = trip * 1000
print offset_mv
.endc
.end
