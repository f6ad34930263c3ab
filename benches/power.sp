ligain power
.include $ROOT/cells/ligain.spice
.include $ROOT/benches/harness.spice

* trim controller for ligain_logic
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p

* normal mode at code 31, the largest chain current
.param vsup={vdd} clock=0 pulses=0 en0=0 ton=100n te0=0 te1=0 tten=100n b4=1 b3=1 b2=1 b1=1 b0=1 toff=1 tgap=1u ttoff=1 ttgap=1u iref_dc=20u

* RF ports terminated
rsrc rfin 0 50
rload rfout 0 50

.control
set num_threads=1
save v(vbond) i(vsupply) v(xdut.rail)
echo "power: code 31, test mode off"
tran 5n 2u

* average after settling
let supply_power = -v(vbond)*i(vsupply)
meas tran power_w avg supply_power from=1.2u to=2u
meas tran rail_v avg v(xdut.rail) from=1.2u to=2u
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
.endc
.end
