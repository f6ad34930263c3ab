ligain noise
.include $ROOT/cells/ligain.spice
.include harness.spice

* trim controller
.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ligain_ctrl.vvp"] delay=200p

.param vsup={vdd} clock=0 pulses=0 en0=1 ton=200n te0=0 te1=0 tten=500n b4=1 b3=0 b2=0 b1=0 b0=0 toff=1 tgap=1u ttoff=1 ttgap=1u iref_dc=20u

* RF ports
vrf rf_s 0 dc 0 ac 1
rrf rf_s rfin 50
rload rfout 0 50

* temperature probe
rtemp tprobe 0 1k

.control
* KLU breaks .noise, so keep the default solver
noise v(rfout) vrf lin 3 2.4g 2.5g 1
setplot noise1
let kelvin = @rtemp[temp] + 273.15
set kelvin = $&kelvin
let source_density = 4*1.380649e-23*$kelvin*50
let nf_band = 10*log10(inoise_spectrum^2/source_density)
let nf_db = nf_band[1]
echo "nf_db = $&nf_db"
.endc
.end
