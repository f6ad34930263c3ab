ligain rf chain with its rail stand-in
.include $ROOT/cells/ligain_rf.spice
.include $ROOT/cells/ligain_gm.spice

* Stand in for the regulator with the replica's voltage behind a bond wire, and 100 pF of MIM on the rail.
* The chain's current comes from erail, and the replica's from irep.
irep 0 vrep 0.6m
erail source 0 vrep 0 1
lbond source bond 1n
rbond bond rail 0.2
xdecouple rail vss sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5

* package grounds of the decoupling and of the chain, with the ports on board ground
lgnd vss vss_pad 0.2n
rgnd vss_pad 0 0.05
lgnd_rf vss_rf vss_rf_pad 0.2n
rgnd_rf vss_rf_pad 0 0.05

* chain
xgm g1 d1 d2 vrep vss_rf ligain_gm
xrf rfin rfout rail g1 d1 d2 vss_rf ligain_rf

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
* read the corner's temperature
op
let tcorner = @rbond[temp]
set tcorner = $&tcorner

* Trim at 27 C by scaling the replica's feed until the chain draws 6.0 mA, as the search does with the DAC
option temp=27
set supply = 0.6m
repeat 4
  alter irep = $supply
  op
  let next = $supply * 6m / (-i(erail))
  set supply = $&next
end
alter irep = $supply
op
let chain = -i(erail)
set trimmed = $&chain

foreach t -40 27 125
  option temp=$t
  if $t < 0
    set tag = m40
  else
    set tag = $t
  end

  * currents, carried out of each analysis's plot as variables
  op
  let chain = -i(erail) * 1e3
  let stage1 = l.xrf.xl1.lcoil#branch * 1e3
  let stage2 = l.xrf.xl2.lcoil#branch * 1e3
  let drift = (-i(erail) / $trimmed - 1) * 100
  set chain = $&chain stage1 = $&stage1 stage2 = $&stage2 drift = $&drift

  * gain and match over the band
  sp lin 11 2.4e9 2.5e9
  let s21 = db(s_2_1)
  let s11 = db(s_1_1)
  let s21_centre = s21[5]
  let s11_worst = vecmax(s11)
  set s21 = $&s21_centre s11 = $&s11_worst

  * Rollett stability from 0.1 to 10 GHz
  sp dec 20 1e8 1e10
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
  let k_low = vecmin(k)
  let delta_high = vecmax(mag(delta))
  set k = $&k_low delta = $&delta_high

  echo "s21_db_$tag = $s21"
  echo "s11_db_$tag = $s11"
  echo "k_min_$tag = $k"
  echo "delta_max_$tag = $delta"
  echo "chain_ma_$tag = $chain"
  echo "stage1_ma_$tag = $stage1"
  echo "stage2_ma_$tag = $stage2"
  echo "drift_pct_$tag = $drift"
  if $t = $tcorner
    echo "s21_db = $s21"
    echo "s11_db = $s11"
    echo "k_min = $k"
    echo "delta_max = $delta"
    echo "chain_ma = $chain"
    echo "stage1_ma = $stage1"
    echo "stage2_ma = $stage2"
  end
end
let replica = $supply * 1e3
echo "replica_ma = $&replica"
option temp=$tcorner
.endc
.end
