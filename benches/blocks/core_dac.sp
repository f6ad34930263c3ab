ligain_core DAC current into a held vrep
.include $ROOT/cells/ligain_core.spice

.param vsup={vdd} code=16 enable=1

vsupply vdd 0 {vsup}

* reference current
iiref 0 iref 20u
riref iref 0 1g
ciref iref 0 2p

* code, enable and test pins from 50 ohm sources
venable en_s 0 {vsup*enable}
renable en_s en 50
vc4 c4_s 0 {vsup*floor(code/16)}
rc4 c4_s c4 50
vc3 c3_s 0 {vsup*(floor(code/8)-2*floor(code/16))}
rc3 c3_s c3 50
vc2 c2_s 0 {vsup*(floor(code/4)-2*floor(code/8))}
rc2 c2_s c2 50
vc1 c1_s 0 {vsup*(floor(code/2)-2*floor(code/4))}
rc1 c1_s c1 50
vc0 c0_s 0 {vsup*(code-2*floor(code/2))}
rc0 c0_s c0 50
vtst tst 0 0

* comparator reference node held near the rail
vref ref 0 0.9

* Hold vrep at the rail's level. The replicas draw the same current from it at every code, so a run with the
* DAC disabled gives that current, and each code's DAC current is the difference.
vrep vrep 0 0.9

* chain and pass device held off
vg1 g1 0 0
vd1 d1 0 0
vd2 d2 0 0
vpgate pass_gate vdd 0
vpout pass_out 0 0

xcore vdd 0 0 iref en c4 c3 c2 c1 c0 tst ref vrep nbias pass_gate pass_out g1 d1 d2 ligain_core

.control
set num_threads=1
echo "core_dac: DAC disabled, then every code from 0 to 31"
alterparam enable = 0
reset
op
let i_off = i(vrep)
set i_off = $&i_off
alterparam enable = 1

* step through every code; the post script reads the currents
set code = 0
repeat 32
  alterparam code = $code
  reset
  op
  let i_code = (i(vrep) - $i_off)*1e6
  echo "dac_code $code $&i_code"
  let next = $code + 1
  set code = $&next
end
.endc
.end
