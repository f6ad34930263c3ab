ligain_decap capacitance of the rail and the supply
.include $ROOT/cells/ligain_decap.spice

* rail driven, supply held at its DC level
vrail rail 0 dc 0.9 ac 1
vsupply vdd 0 dc {vdd}
xdut vdd rail 0 ligain_decap

.control
ac lin 1 1meg 1meg
let rail_pf = -imag(i(vrail)) / (2 * pi * 1e6) * 1e12
print rail_pf
.endc
.end
