* ligain_pass

.subckt ligain_pass vdd pass_gate pass_out

xmp0 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; ten 100 um cells of 10 um fingers, 1000 um in all, stay saturated at 7.8 mA with 0.42 V across and the gate at 0.5 V at the slow corner
xmp1 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp2 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp3 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp4 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp5 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp6 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp7 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp8 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp9 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

.ends ligain_pass
