ligain_ea open-loop gain over the pass gate's range

* supply through the bond wire
vsupply vdd_pin 0 {vdd}
lbond vdd_pin vdd_bond 1n
rbond vdd_bond vdd 0.2

* reference current and its diode
* The diode stands in for the nbias reference of ligain_dac (nfet_01v8, w 20, l 10, 20 uA).
iiref vdd nbias 20u
riref vdd nbias 1g
ciref vdd nbias 2p
xmdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* enable from a 50 ohm source
ven en_src 0 {vdd}
ren en_src en 50

* inn at the rail, inp offset from it
vcm inn 0 0.85
vdiff inp inn 0

xea vdd 0 en inp inn out nbias ligain_ea

.control
echo "ea_gain: input difference that moves the output across the pass gate's window"

* The window is vdd - 1.15 V to vdd - 0.63 V, the pass device's Vsg at codes 0 and 31 over the corners.
op
let low = v(vdd) - 1.15
let high = v(vdd) - 0.63
let window = high - low
set low = $&low
set high = $&high
set window = $&window
echo "ea_gain: window $low to $high V"

* sweep at both ends of the rail's range, keeping the worst
set gain_db = 1000
foreach cm 0.85 1.0
  alter vcm dc=$cm
  dc vdiff -10m 10m 4u
  meas dc at_low when v(out)=$low
  meas dc at_high when v(out)=$high
  let shift_uv = (at_high - at_low)*1e6
  let gain_cm = 20*log10($window/(at_high - at_low))
  let offset_mv = (at_low + at_high)/2*1e3
  echo "ea_gain: common mode $cm V, shift $&shift_uv uV, offset $&offset_mv mV, gain $&gain_cm dB"
  if gain_cm < $gain_db
    set gain_db = $&gain_cm
  end
end
echo "gain_db = $gain_db"
.endc
.end
