* ligain_ea

.subckt ligain_ea vdd vss en inp inn out nbias

* tail, 20 uA from nbias
xmt tail nbias ts vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same unit as the nbias diode
xmts ts en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; enable switch

* input pair
xm1 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; lvt leaves the tail 0.35 V at the slow corner
xm2 o2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load, diode on the vrep side
xm3 o2 o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA at the DAC unit density
xm4 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, 100 uA
xm6 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 10 load units, so the first stage sits balanced
xm7s0 out nbias ks vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; sink copies of the nbias unit
xm7s1 out nbias ks vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7s2 out nbias ks vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7s3 out nbias ks vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7s4 out nbias ks vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7e ks en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; enable switch

* Miller compensation with nulling resistor
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=50.5 l=50.5 ; 5.0 pF puts the rail loop at 4.8 to 9.4 MHz over the corners and crossings with the 1200 um pass device
xrz cz out sky130_fd_pr__res_generic_po w=1 l=40 ; moves the right-half-plane zero out of the band

* power down, pass gate to vdd
xmoff1 o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff2 out en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pulls the pass gate up within tens of ns

.ends ligain_ea
