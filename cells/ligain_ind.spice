* ligain_ind

* Lumped on-chip spiral, at most 10 nH. The metal resistance sits in series, about 1 ohm per nH, so the DC
* drop of the coil is the real one. The parallel resistor brings the total Q to 10 at 2.45 GHz and 27 C.
* The metal temperature coefficients are those of the kit's thick top metal (res_generic_m5 in
* models_resistors.spice). This is a wire model, not a designed resistor.
.subckt ligain_ind p n ind=10n
.param rmetal_per_henry=1e9 tc1_metal=3.5e-3 tc2_metal=-7.5e-7
.param rseries={rmetal_per_henry*ind}
.param reactance={2*3.141592653589793*2.45e9*ind}
.param rparallel={(rseries*rseries+reactance*reactance)/(reactance/10-rseries)}

* coil and its metal
lcoil p mid {ind}
rmetal mid n {rseries} tc1={tc1_metal} tc2={tc2_metal}

* remaining loss
rloss p n {rparallel}
.ends ligain_ind
