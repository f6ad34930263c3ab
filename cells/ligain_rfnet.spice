* ligain_rfnet

.subckt ligain_rfnet rfin rfout rail railg g1 d1 d2 vss

* input match, series MIM
xcin rfin g1 sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* Bias the gate from the rail through a poly and MIM filter. The gate draws no current, so the resistor drops
* nothing, and the filter keeps the output stage's current in the rail decoupling off the input.
xrgate rail railg sky130_fd_pr__res_generic_po w=1 l=27.3
xcgate railg vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* stage 1 tank and feedback
* Return the tank capacitors to the rail, so that the coil's circulating current stays out of the decoupling.
xct1 d1 rail sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
xrf1 d1 g1 sky130_fd_pr__res_generic_po w=1 l=115

* stage 2 tank and feedback, also the shunt arm of the output match
xct2 d2 rail sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xrf2 d2 d1 sky130_fd_pr__res_generic_po w=1 l=10.1

* output match, series MIM, DC-blocked
xcout d2 rfout sky130_fd_pr__cap_mim_m3_1 w=41.2 l=41.2
.ends ligain_rfnet
