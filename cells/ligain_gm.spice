* ligain_gm

* Gain transistors and their replicas, all nfet_01v8 with 2 um fingers at L = 0.15 um, drawn with the same
* orientation. Each stage has its own replica of a tenth of its width, so the chain draws ten times the replicas'
* current however it divides between them.
.subckt ligain_gm g1 d1 d2 vrep vss_rf

* stage 1, 20 fingers
xm1 d1 g1 vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* stage 2, 40 fingers
xm2 d2 d1 vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* replicas of stage 1 and stage 2, 2 and 4 fingers
xrep1 vrep1 vrep1 vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrep2 vrep2 vrep2 vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* Lift each replica by its own stage's gate drop below the rail, which the coils' metal sets: 4.1 mV for stage 1
* and 21.3 mV for stage 2 at 27 C. The replicas share vrep, so the larger drop takes a little current from its
* replica (0.22 and 0.39 mA), and each resistor is sized for the current that its replica then carries. The kit's
* met4 card follows the coils' met5 over corner and temperature.
rcomp1 vrep vrep1 sky130_fd_pr__res_generic_m4 w=0.4 l=153
rcomp2 vrep vrep2 sky130_fd_pr__res_generic_m4 w=0.4 l=447
.ends ligain_gm
