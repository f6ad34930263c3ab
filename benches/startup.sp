ligain startup
.include $ROOT/cells/ligain.spice
.include $ROOT/benches/harness.spice

* trim controller for ligain_logic
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p

.param vsup={vdd} en0=0 ton=200n te0=0 te1=0 tten=100n b4=0 b3=0 b2=0 b1=0 b0=0

* RF ports terminated
rsrc rfin 0 50
rload rfout 0 50

.control
set num_threads=1
save v(xdut.rail) v(enable) v(vbond)
let settle_worst = 0

foreach code 0 31
  * set the trim pins
  if $code = 0
    alterparam b4 = 0
    alterparam b3 = 0
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
  else
    alterparam b4 = 1
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  echo "startup: code $code"
  tran 1n 3u

  * enable edge and final rail
  let half = v(vbond)[length(time)-1] / 2
  meas tran t_enable when v(enable)=half rise=1
  meas tran rail_final avg v(xdut.rail) from=2.8u to=3u

  * last entry into the 1% band
  let band = abs(v(xdut.rail) - rail_final) - 0.01*rail_final
  meas tran t_settled when band=0 fall=last
  let settle = (t_settled - t_enable)*1e6
  echo "rail_final_v_code$code = $&rail_final"
  echo "settle_us_code$code = $&settle"
  if settle > settle_worst
    let settle_worst = settle
  end
end

echo "settle_us = $&settle_worst"
.endc
.end
