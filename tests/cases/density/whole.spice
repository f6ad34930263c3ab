* block, extracted by Magic
.subckt block vdd vss inp out sense
X0 vss inp out vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5
X1 out inp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5
X2 out inp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5
X3 vss inp out vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5
X4 out vss out vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5
X5 vdd net_1 sky130_fd_pr__res_generic_po w=4 l=50
X6 net_1 net_2 sky130_fd_pr__res_generic_po w=4 l=100
X7 net_2 out sky130_fd_pr__res_generic_po w=4 l=50
R8 out net_3 sky130_fd_pr__res_generic_m4 w=1 l=2
R9 net_3 sense sky130_fd_pr__res_generic_m4 w=1 l=2
X10 sense vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rfloat0 net_9 0 1e15
C0 out vss 1.2e-15
.ends block
