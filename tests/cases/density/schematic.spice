* block and its load, as the project's cells write them

.subckt pair_load top bot
xr0 top mid sky130_fd_pr__res_generic_po w=4 l=100
xr1 mid bot sky130_fd_pr__res_generic_po w=4 l=100
.ends pair_load

.subckt block vdd vss inp out sense
xa out inp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1 as=1 pd=1 ps=1
xb out inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=1 as=1 pd=1 ps=1 ; one finger beside xa
xload vdd out pair_load
rtap out sense sky130_fd_pr__res_generic_m4 w=1 l=4
xc sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends block
