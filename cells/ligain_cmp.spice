* ligain_cmp

.subckt ligain_cmp vdd vss en inp inn out nbias

* enable inverter
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives two gates
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local bias from one nbias unit
* Only one unit hangs on nbias, and it is switched at its source, so that turning the comparator
* on or off does not kick the bias of the DAC and the error amplifier.
xmref pbias nbias refsw vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same unit as the nbias diode
xmrefsw refsw en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV of drop at 20 uA
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps xmref out of triode at 1.62 V
xmpcopy biasg pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndiode biasg biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the tails below
xmboff biasg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier tail, eight units (160 uA)
xmt0 tail1 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.15 V of Vdsat, under the 0.28 V the tail gets
xmt1 tail1 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tail1 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 tail1 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 tail1 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 tail1 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 tail1 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7 tail1 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamplifier pair and loads
xma pa inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ area for the offset, weak inversion for gm
xmb pb inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ area for the offset, weak inversion for gm
xra vdd pa sky130_fd_pr__res_generic_po w=8 l=800 $ 4.8 kohm, gain of about 8, wide for matching
xrb vdd pb sky130_fd_pr__res_generic_po w=8 l=800 $ 4.8 kohm, gain of about 8, wide for matching

* second stage tail, two units (40 uA)
xmt8 tail2 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt9 tail2 biasg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage pair
xmc da pb tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ offset divided by the preamplifier gain
xmd db pa tail2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ offset divided by the preamplifier gain

* second stage loads and mirrors
xmpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l 2 keeps the internal nodes fast
xmpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpa1 x da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb1 o2 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnx x x vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xmno
xmno o2 x vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold out low while off
xmhold o2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, off in test mode

* weak keeper, four long devices in series
* Pull o2 up by under 1 uA, which the biased second stage overrides with its 20 uA, so that a comparator
* left without its reference (iref open) reads low on every bit and the search ends on the reject code 31.
xmk0 o2 vss k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk1 k1 vss k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2 k2 vss k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk3 k3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
xinv o2 vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends ligain_cmp
