* ligain_gm

* Gain transistors and their replicas, all nfet_01v8 with 2 um fingers at L = 0.15 um, drawn with the same
* orientation. Each stage has its own replica of a tenth of its width, so the chain draws ten times the replicas'
* current however it divides between them.
.subckt ligain_gm g1 d1 d2 vrep vss_rf

* stage 1, 30 fingers, 3.0 mA at the sizing's 50 uA/um
xm1 d1 g1 vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28

* stage 2, 30 fingers, the same device, so that the two stages share one island pattern
xm2 d2 d1 vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28

* replicas of stage 1 and stage 2, 3 fingers each
xrep1 vrep1 vrep1 vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrep2 vrep2 vrep2 vss_rf vss_rf sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Lift each replica by its own stage's gate drop below the rail, which the coils' metal sets: 10.6 mV for stage 1
* and 27.2 mV for stage 2 at 27 C. The replicas share vrep, so the larger drop takes a little current from its
* replica (0.32 and 0.28 mA), and each resistor is sized for the current that its replica then carries. The kit's
* met4 card follows the coils' met5 over corner and temperature.
rcomp1 vrep vrep1 sky130_fd_pr__res_generic_m4 w=0.4 l=271
rcomp2 vrep vrep2 sky130_fd_pr__res_generic_m4 w=0.4 l=785
.ends ligain_gm
