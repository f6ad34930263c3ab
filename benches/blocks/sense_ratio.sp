ligain_sense ratio of the reference chain to the bank

* chain at the trip point and the 20 uA copy; both ratios are read at the comparator's taps
vpass pass_out 0 1.05
ichain rail 0 6.06m
icopy ref 0 20u
xdut pass_out rail rail_cmp rail_ea ref 0 ligain_sense

.control
op
let rsense = (v(pass_out) - v(rail_cmp)) / 6.06m
let rref = (v(pass_out) - v(ref)) / 20u
let ratio_error_pct = (rref / rsense / 303 - 1) * 100
print ratio_error_pct
.endc
.end
