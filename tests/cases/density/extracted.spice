* block, extracted by Magic
.subckt other a b
X0 a b a b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=9 l=9
.ends other
.subckt block vdd vss inp out
X0 out inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X1 tail inp out vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X2 out inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X3 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=15.7 ps=114.54 w=5 l=2
X4 out vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X5 out cz sky130_fd_pr__res_generic_po w=1 l=40
X6 out cz sky130_fd_pr__cap_mim_m3_1 l=50.5 w=50.5
X7 vss inp out vss sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Cw0 out vss 1.2e-15
.ends block
