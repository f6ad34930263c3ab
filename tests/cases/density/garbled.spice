* block, extracted by Magic
.subckt block vdd vss inp out
X0 out inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
X1 tail inp out vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=five l=2
.ends block
