ligain_rfnet capacitance to vss at the chain's nodes
.include $ROOT/cells/ligain_rfnet.spice

* one copy a driven node, every other pin at AC ground, vss through a source that reads its current
.subckt held rfin rfout rail railg g1 d1 d2
xnet rfin rfout rail railg g1 d1 d2 ground ligain_rfnet
vground ground 0 0
.ends held

vg1 g1 0 dc 0 ac 1
xg1 0 0 0 0 g1 0 0 held
vd1 d1 0 dc 0 ac 1
xd1 0 0 0 0 0 d1 0 held
vd2 d2 0 dc 0 ac 1
xd2 0 0 0 0 0 0 d2 held

.control
ac lin 1 2.45g 2.45g
let scale = 1e15 / (2 * pi * 2.45e9)
let g1_ff = abs(imag(i(v.xg1.vground))) * scale
let d1_ff = abs(imag(i(v.xd1.vground))) * scale
let d2_ff = abs(imag(i(v.xd2.vground))) * scale
let shunt_ff = g1_ff
if d1_ff > shunt_ff
  let shunt_ff = d1_ff
end
if d2_ff > shunt_ff
  let shunt_ff = d2_ff
end
print g1_ff d1_ff d2_ff shunt_ff
.endc
.end
