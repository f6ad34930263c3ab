* ligain_dac

.subckt ligain_dac vdd vss iref en c4 c3 c2 c1 c0 tst ref vrep nbias

* reference diode and cascode bias
xrbias iref nbias sky130_fd_pr__res_generic_po w=1 l=400 ; about 0.4 V at 20 uA lifts the cascode gates above nbias
xmn0c nbias iref n0 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low density, so the mirror keeps about 0.45 V of Vds
xmn0 n0 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 200 um2 holds the 20 uA test copy to 0.25% sigma

* copy into the PMOS reference branch
xmn1 n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to xmn0
xmn1c n1c iref n1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; cascode keeps the copy flat over vdd
xmn1s x en n1c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; enable switch

* copy into the cascode bias diode
xmn2 n2 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2c n2c iref n2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2s vcas en n2c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; enable switch

* 20 uA reference copy for the comparator, on in test mode only
xmnt nt nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same unit as xmn0 for the 1.2% budget
xmntc ntc iref nt vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnts ref tst ntc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpts ref tstb ntc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpti tstb tst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnti tstb tst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power down
xmpoffx x en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpoffc vcas en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias
xmpb vcas vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four times the unit density, so each unit keeps about one overdrive of Vsd

* PMOS reference, two units in a wide-swing cascode
xmpr0 yr x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 10 uA, W/L 4 keeps Vsg high enough for the wide-swing bias at ff 125 C, and L = 1.5 um makes the units' current less sensitive to the few mV of Vsd that the reference and the outputs differ by
xmpr1 yr x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmprc x vcas yr vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gate of the units taken below the cascode, so the reference sees the same Vsd as the outputs. Every cascode has L = 0.7 um to reduce the drain-induced shift of Vsg between this one (0.2 V of Vsd at ff 125 C) and the outputs (0.5 V)

* fixed part, 44 units
xmpf0 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 44 units put code 16 at 60 units, 0.6 mA
xmpf1 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf2 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf3 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf4 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf5 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf6 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf7 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf8 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf9 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf10 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf11 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf12 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf13 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf14 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf15 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf16 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf17 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf18 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf19 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf20 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf21 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf22 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf23 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf24 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf25 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf26 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf27 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf28 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf29 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf30 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf31 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf32 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf33 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf34 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf35 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf36 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf37 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf38 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf39 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf40 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf41 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf42 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpf43 yf x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpfc vrep vcas yf vdd sky130_fd_pr__pfet_01v8_lvt w=352 l=0.7 ad=102.08 as=102.08 pd=704.58 ps=704.58 ; cascode, low density for headroom to vrep, L as xmprc

* bit 4, 16 units
* An idle bit is steered to vss, not switched off, because an lvt cascode left with Vsg = 0 leaks about 20 uA into vrep at ff 125 C.
xmp4u0 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u1 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u2 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u3 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u4 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u5 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u6 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u7 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u8 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u9 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u10 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u11 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u12 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u13 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u14 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4u15 y4 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4c vrep g4 y4 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.7 ad=37.12 as=37.12 pd=256.58 ps=256.58
xmp4d vss d4 y4 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.7 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; dump side
xmp4i c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4i c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4t g4 c4 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4t g4 c4b vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4h g4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4e d4 c4b vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4e d4 c4 vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4k d4 c4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3, 8 units
xmp3u0 y3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3u1 y3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3u2 y3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3u3 y3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3u4 y3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3u5 y3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3u6 y3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3u7 y3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3c vrep g3 y3 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.7 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp3d vss d3 y3 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.7 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp3i c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3i c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3t g3 c3 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3t g3 c3b vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3h g3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3e d3 c3b vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3e d3 c3 vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3k d3 c3b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, 4 units
xmp2u0 y2 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2u1 y2 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2u2 y2 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2u3 y2 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2c vrep g2 y2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp2d vss d2 y2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.7 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp2i c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2i c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2t g2 c2 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2t g2 c2b vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2h g2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2e d2 c2b vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2e d2 c2 vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2k d2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1, 2 units
xmp1u0 y1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1u1 y1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1c vrep g1 y1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp1d vss d1 y1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp1i c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1i c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1t g1 c1 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1t g1 c1b vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1h g1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1e d1 c1b vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1e d1 c1 vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1k d1 c1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0, 1 unit
xmp0u0 y0 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp0c vrep g0 y0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp0d vss d0 y0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp0i c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn0i c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn0t g0 c0 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0t g0 c0b vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0h g0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn0e d0 c0b vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0e d0 c0 vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0k d0 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ligain_dac
