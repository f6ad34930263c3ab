* cmp_sense

* supply through the bond wire
vsupply vdd_pin 0 {vdd}
lbond vdd_pin vdd_bond 1n
rbond vdd_bond vdd 0.2

* pass device stand-in, chain at the trip point and the 20 uA reference copy
vpass pass_out 0 1.05
ichain rail 0 6.06m
icopy ref 0 20u

xsense pass_out rail rail_cmp rail_ea ref 0 ligain_sense

.control
echo cmp_sense: operating point
op
let rsense = (v(pass_out) - v(rail_cmp)) / 6.06m
let rref = (v(pass_out) - v(ref)) / 20u
let ratio_error_pct = (rref / rsense / 303 - 1) * 100
let trip_ma = 20u * rref / rsense * 1000
print rsense rref ratio_error_pct trip_ma
.endc
.end
