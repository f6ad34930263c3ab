* ligain_rfnet

.subckt ligain_rfnet rfin rfout rail railg g1 d1 d2 vss_rf

* input match, series MIM, its bottom plate on the 50 ohm side
xcin g1 rfin sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* Damp the gate above the band. Both stages return their current through vss_rf's package inductance, which
* gives the gate a negative resistance near 5 to 6 GHz once it reaches 0.5 nH. About 200 ohm through 0.1 pF
* holds K above 1 there and costs about 0.5 dB of gain in the band.
xrdamp g1 gdamp sky130_fd_pr__res_generic_po w=1 l=3.9
xcdamp gdamp vss_rf sky130_fd_pr__cap_mim_m3_1 w=10 l=4.6 ; wide and short, so that its two drops clear each other

* Bias the gate from the rail through a poly and MIM filter. The gate draws no current, so the resistor drops
* nothing, and the filter keeps the output stage's current in the rail decoupling off the input.
xrgate rail railg sky130_fd_pr__res_generic_po w=1 l=27.3
xcgate railg vss_rf sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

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
