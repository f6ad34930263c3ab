* ligain_rfnet

.subckt ligain_rfnet rfin rfout rail railg g1 d1 d2 vss_rf

* input match, series MIM, its bottom plate on the 50 ohm side
xcin g1 rfin sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* Bias the gate from the rail through a poly and MIM filter. The gate draws no current, so the resistor drops
* nothing, and the filter keeps the output stage's current in the rail decoupling off the input.
xrgate rail railg sky130_fd_pr__res_generic_po w=1 l=33
xcgate railg vss_rf sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* stage 1 tank and feedback
* Return the tank capacitors to the rail, so that the coil's circulating current stays out of the decoupling.
xct1 d1 rail sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
xrf1 d1 g1 sky130_fd_pr__res_generic_po w=1 l=52.1

* Return part of stage 1's tank capacitance to the RF ground instead of the rail. Both stages return through
* vss_rf's one package inductance, and with 0.5 nH there the chain without it is unstable near 4 GHz at code 31
* and -40 C (K 0.97 at tt); this MIM holds K above 1 there with no resistor on the input gate, and the sizing
* search tunes the tank and the matches around it.
xcshunt d1 vss_rf sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* stage 2 tank and feedback, also the shunt arm of the output match
xct2 d2 rail sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrf2 d2 d1 sky130_fd_pr__res_generic_po w=1 l=15.5

* output match, series MIM, DC-blocked
xcout d2 rfout sky130_fd_pr__cap_mim_m3_1 w=22.7 l=22.7
.ends ligain_rfnet
