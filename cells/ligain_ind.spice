* ligain_ind

* Lumped on-chip spiral, at most 10 nH. The metal sits in series as the kit's met5 resistor, 1 ohm per nH at tt
* and 27 C, so the coil's DC drop follows the resistor corner and temperature as the replicas' met4 lift does.
* The parallel resistor brings the total Q to 10 at 2.45 GHz, tt and 27 C.
.subckt ligain_ind p n ind=10n

* Draw the metal at met5's minimum width of 1.6 um, whose corner spread is closest to the replicas' 0.4 um met4.
* Its effective width is 1.51 um at tt, so 54.91 um of length is 1 ohm.
.param metal_width=1.6 length_per_henry=54.91e9
.param rseries={1e9*ind}
.param reactance={2*3.141592653589793*2.45e9*ind}
.param rparallel={(rseries*rseries+reactance*reactance)/(reactance/10-rseries)}

* coil and its metal
lcoil p mid {ind}
rmetal mid n sky130_fd_pr__res_generic_m5 w={metal_width} l={length_per_henry*ind}

* remaining loss
rloss p n {rparallel}
.ends ligain_ind
