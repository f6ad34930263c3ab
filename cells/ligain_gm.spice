* ligain_gm

* Gain transistors and their replica, all nfet_01v8 with 2 um fingers at L = 0.15 um, drawn with the same
* orientation. The replica is a tenth of the chain's width, so the chain draws ten times the replica's current.
.subckt ligain_gm g1 d1 d2 vrep vss

* stage 1, 37 fingers
xm1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=74 l=0.15 nf=37 ad=11.02 as=11.02 pd=87.02 ps=87.02

* stage 2, 23 fingers
xm2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=23 ad=6.96 as=6.96 pd=54.96 ps=54.96

* replica, 6 fingers
xrep vreplica vreplica vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* Lift the rail by the chain's mean gate drop. Stage 2's gate sits below the rail by the interstage coil's metal
* drop, and stage 1's gate by part of it through the feedback resistor. A met4 wire in the replica's feed
* (about 950 squares, 0.046 ohm each) gives the same drop on average, and its temperature coefficient from the
* kit's models_resistors.spice follows the coils' metal, so the chain current holds from -40 to 125 C.
rcomp vrep vreplica 43.6 tc1=3.424e-3 tc2=-7.739e-7
.ends ligain_gm
