ligain_dac currents and supply rejection
.include $ROOT/cells/ligain_dac.spice
.include $ROOT/cells/ligain_gm.spice

.param vsup={vdd} code=16 test=0

* supply through the bond wire
vsupply vbond 0 {vsup}
lbond vbond vbw 1n
rbond vbw vdd 0.2

* reference current
iiref 0 iref 20u
riref iref 0 1g
ciref iref 0 2p

* code, enable and test pins from 50 ohm sources
* The pins follow the supply pin, as the kit buffers of ligain_logic do, so that the supply sweep leaves no
* PMOS switch half open.
eenable en_s 0 vbond 0 1
renable en_s en 50
ec4 c4_s 0 vbond 0 {floor(code/16)}
rc4 c4_s c4 50
ec3 c3_s 0 vbond 0 {floor(code/8)-2*floor(code/16)}
rc3 c3_s c3 50
ec2 c2_s 0 vbond 0 {floor(code/4)-2*floor(code/8)}
rc2 c2_s c2 50
ec1 c1_s 0 vbond 0 {floor(code/2)-2*floor(code/4)}
rc1 c1_s c1 50
ec0 c0_s 0 vbond 0 {code-2*floor(code/2)}
rc0 c0_s c0 50
etst tst_s 0 vbond 0 {test}
rtst tst_s tst 50

* comparator reference node held near the rail
vref ref_m 0 0.9
vmref ref ref_m 0

* replica load, chain gates held off
vmrep vrep vrep_m 0
xgm 0 0 0 vrep_m 0 ligain_gm

xdac vdd 0 iref en c4 c3 c2 c1 c0 tst ref vrep nbias ligain_dac

.control
set num_threads=1
echo "loop_dac: codes 0, 16 and 31"

* codes 0, 16 and 31 at the corner supply
alterparam code = 0
reset
op
let i_low = i(vmrep)*1e6
echo "idac_code0_ua = $&i_low"
set i_low = $&i_low
alterparam code = 16
reset
op
let i_mid = i(vmrep)*1e6
echo "idac_code16_ua = $&i_mid"
set i_mid = $&i_mid
alterparam code = 31
reset
op
let i_high = i(vmrep)*1e6
echo "idac_code31_ua = $&i_high"
set i_high = $&i_high

let lsb = ($i_high - $i_low)/31
let lsb_pct = 100*lsb/$i_mid
echo "lsb_pct = $&lsb_pct"
let span_pct = 100*($i_mid - $i_low)/$i_mid
echo "range_below_code16_pct = $&span_pct"

* supply rejection at code 16
alterparam code = 16
reset
echo "loop_dac: supply 1.62 and 1.98 V at code 16"
dc vsupply 1.62 1.98 0.36
let ilo = i(vmrep)[0]
let ihi = i(vmrep)[1]
let sens = 100*(ihi - ilo)/ilo
echo "supply_sens_pct = $&sens"
destroy all

* test-mode reference copy
alterparam test = 1
reset
op
let itest = -i(vmref)*1e6
echo "itest_ua = $&itest"
.endc
.end
