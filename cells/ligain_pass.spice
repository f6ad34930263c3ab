* ligain_pass

.subckt ligain_pass vdd pass_gate pass_out

* Draw the channel at 0.17 um, not the minimum, because at 0.15 um the device alone leaks 61 uA at ff and
* 125 C with its gate at vdd, and at 0.17 um about 4 uA. The width grows by a fifth to keep the drive.
xmp0 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; twelve 100 um cells of 10 um fingers, 1200 um in all, stay saturated at 7.8 mA with 0.38 V across and the gate at 0.47 V at the slow corner
xmp1 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp2 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp3 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp4 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp5 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp6 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp7 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp8 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp9 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp10 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp11 pass_out pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48


.ends ligain_pass
