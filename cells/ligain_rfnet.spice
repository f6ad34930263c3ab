* ligain_rfnet

.subckt ligain_rfnet rfin rfout rail railg g1 d1 d2 vss_rf

* input match, series MIM, its bottom plate on the 50 ohm side
xcin g1 rfin sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* Bias the gate from the rail through a poly and MIM filter. The gate draws no current, so the resistor drops
* nothing, and the filter keeps the output stage's current in the rail decoupling off the input.
xrgate rail railg sky130_fd_pr__res_generic_po w=1 l=26.8
xcgate railg vss_rf sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* stage 1 tank and feedback
* Return the tank capacitors to the rail, so that the coil's circulating current stays out of the decoupling.
xct1 d1 rail sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9
xrf1 d1 g1 sky130_fd_pr__res_generic_po w=1 l=106.9

* stage 2 tank and feedback, also the shunt arm of the output match
xct2 d2 rail sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
xrf2 d2 d1 sky130_fd_pr__res_generic_po w=1 l=9.9

* output match, series MIM, DC-blocked
xcout d2 rfout sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends ligain_rfnet
