* ligain_rfnet extraction with an untied substrate node, for the wiring capacitance bench
.subckt other d1 untied_substrate
Cw0 d1 untied_substrate 9e-15
.ends other
.subckt ligain_rfnet rfin rfout rail railg g1 d1 d2 vss_rf
X0 d1 rail sky130_fd_pr__cap_mim_m3_1 l=12.8 w=12.8
Cw1 d1 untied_substrate 2e-15
Cw2 untied_substrate d2 3.5e-15
Cw3 g1 vss_rf 4e-15
Cw4 untied_substrate vss_rf 2e-14
Cw5 d1 untied_substrate 1e-15
.ends ligain_rfnet
