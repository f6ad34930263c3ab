* cmp_speed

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

* enable at 100 ns from a 50 ohm source
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 50

* input steps: +30 mV, -1 mV, -30 mV, +1 mV around the rail
vcm inn 0 0.9
vstep step 0 pwl(0 0.93 400n 0.93 401n 0.899 800n 0.899 801n 0.87 1200n 0.87 1201n 0.901)

* stiff drive, and drive through the reference resistor
rstiff step inp_stiff 1
rref step inp_ref 7575

xstiff vdd 0 en inp_stiff inn out_stiff nbias ligain_cmp
xref vdd 0 en inp_ref inn out_ref nbias ligain_cmp
xload1 out_stiff 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_2
xload2 out_ref 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_2

.control
echo cmp_speed: transient of 1.6 us
save v(vdd) v(en) v(out_stiff) v(out_ref) i(vsupply)
tran 0.2n 1.6u
let vhalf = v(vdd)[0] / 2
set vhalf = $&vhalf

* measure the output held low while off
meas tran out_off_v max v(out_stiff) from=10n to=95n

* measure decisions on a 1 mV overdrive
meas tran fall_stiff when v(out_stiff)=$vhalf fall=1 td=401n
meas tran rise_stiff when v(out_stiff)=$vhalf rise=1 td=1201n
meas tran fall_ref when v(out_ref)=$vhalf fall=1 td=401n
meas tran rise_ref when v(out_ref)=$vhalf rise=1 td=1201n
let delay_fall_ns = (fall_stiff - 401n) * 1e9
let delay_rise_ns = (rise_stiff - 1201n) * 1e9
let delay_fall_ref_ns = (fall_ref - 401n) * 1e9
let delay_rise_ref_ns = (rise_ref - 1201n) * 1e9

* measure the supply current of one comparator, on and off
meas tran idd_on avg i(vsupply) from=300n to=400n
meas tran idd_off avg i(vsupply) from=50n to=95n
let current_on_ua = (idd_off - idd_on) / 2 * 1e6
print out_off_v delay_fall_ns delay_rise_ns delay_fall_ref_ns delay_rise_ref_ns current_on_ua
.endc
.end
