ligain p1db
.include $ROOT/cells/ligain.spice
.include harness.spice

* trim controller
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p

.param vsup={vdd} clock=1 pulses=65 en0=0 ton=200n te0=0 te1=1 tten=500n b4=0 b3=0 b2=0 b1=0 b0=0 toff=1 tgap=1u ttoff=1 ttgap=1u iref_dc=20u tone=6.6u

* tone after the search, its power stepped every 6 ns from -40 to 0 dBm
venvelope envelope 0 pwl(0 0 6599.9990n 0 6600.0000n 0.00632456 6605.9990n 0.00632456 6606.0000n 0.02 6611.9990n 0.02 6612.0000n 0.0355656 6617.9990n 0.0355656 6618.0000n 0.0502377 6623.9990n 0.0502377 6624.0000n 0.0632456 6629.9990n 0.0632456 6630.0000n 0.0796214 6635.9990n 0.0796214 6636.0000n 0.100237 6641.9990n 0.100237 6642.0000n 0.126191 6647.9990n 0.126191 6648.0000n 0.158866 6653.9990n 0.158866 6654.0000n 0.251785 6659.9990n 0.251785 6660.0000n 0.632456 6665.9990n 0.632456)
renvelope envelope 0 1k
brf rf_s 0 v = v(envelope)*sin(2*pi*2.45e9*(time - {tone}))
rrf rf_s rfin 50
rload rfout 0 50

* Hold the time step near 20 ps while the tone is on, with edges on a node of its own.
vstep step 0 pulse(0 1 {tone} 20p 20p 20p 80p)
rstep step 0 1k

.control
save v(done) v(vbond) v(rfout)

* search from enable, then the power steps at the code found
tran 5n 6666.0n
let last = length(time) - 1
let half = v(vbond)[last] / 2
let done_level = v(done)[last]
if done_level lt half
  echo "error: done is low at the end of the search"
  quit 1
end

* fundamental over the last 12 periods of each step
let phase = 2*pi*2.45e9*(time - 6.6u)
let in_phase = v(rfout)*sin(phase)
let quadrature = v(rfout)*cos(phase)
set step = 0
set gain_small = 0
set found = 0
set op1db = 0
set previous_out = -200
set previous_compression = 0
foreach power -40 -30 -25 -22 -20 -18 -16 -14 -12 -8 0
  let start = 6.6u + $step*6n + 1.102n
  let stop = 6.6u + $step*6n + 6n
  set start_s = $&start
  set stop_s = $&stop
  meas tran sine_part integ in_phase from=$start_s to=$stop_s
  meas tran cosine_part integ quadrature from=$start_s to=$stop_s
  let amplitude = 2*sqrt(sine_part^2 + cosine_part^2)/(stop - start)
  let pout_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
  let gain = pout_dbm - $power
  echo "tone $power dBm: output $&pout_dbm dBm, gain $&gain dB"
  if $step = 0
    set gain_small = $&gain
  end
  let compression = $gain_small - gain
  if compression ge 1
    if $found = 0
      let share = (1 - $previous_compression)/(compression - $previous_compression)
      let crossing = $previous_out + share*(pout_dbm - $previous_out)
      set op1db = $&crossing
      set found = 1
    end
  end
  set previous_out = $&pout_dbm
  set previous_compression = $&compression
  let next = $step + 1
  set step = $&next
end
if $found = 0
  echo "error: no 1 dB compression up to 0 dBm"
  quit 1
end
echo "op1db_dbm = $op1db"
.endc
.end
