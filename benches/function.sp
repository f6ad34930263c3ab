ligain function
.include $ROOT/cells/ligain.spice
.include harness.spice

* trim controller
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p

.param vsup={vdd} clock=1 pulses=0 en0=0 ton=200n te0=0 te1=1 tten=500n b4=0 b3=0 b2=0 b1=0 b0=0 toff=1 tgap=1u ttoff=1 ttgap=1u iref_dc=20u
.param tone=6.6u

* RF ports, the tone after the search
vrf rf_s 0 dc 0 sin(0 {sqrt(8*50*1e-7)} 2.45g {tone})
rrf rf_s rfin 50
rload rfout 0 50

* Hold the time step near 10 ps while the tone is on, with edges on a node of its own.
vstep step 0 pulse(0 1 {tone} 10p 10p 10p 40p)
rstep step 0 1k

.control
save v(done) v(q4) v(q3) v(q2) v(q1) v(q0) v(vbond) v(rfout)

* search from enable, then the tone at the code found
tran 5n 6.63u
let last = length(time) - 1
let half = v(vbond)[last] / 2
let done_level = v(done)[last]
if done_level lt half
  echo "error: done is low at the end of the search"
  quit 1
end
let code = 16*(v(q4)[last] gt half) + 8*(v(q3)[last] gt half) + 4*(v(q2)[last] gt half) + 2*(v(q1)[last] gt half) + (v(q0)[last] gt half)
echo "trim_code = $&code"

* fundamental of the output over 49 periods
let phase = 2*pi*2.45e9*(time - 6.6u)
let in_phase = v(rfout)*sin(phase)
let quadrature = v(rfout)*cos(phase)
meas tran sine_part integ in_phase from=6.61u to=6.63u
meas tran cosine_part integ quadrature from=6.61u to=6.63u
let amplitude = 2*sqrt(sine_part^2 + cosine_part^2)/20n
let gain_db = 10*log10((amplitude^2/(2*50))/1e-7)
echo "gain_db = $&gain_db"
.endc
.end
