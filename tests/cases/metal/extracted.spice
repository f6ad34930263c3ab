* ligain_core, extracted by Magic
.subckt ligain_core vdd vss vss_rf g1 d1 d2
X0 vss_rf g1 d1 vss_rf sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X1 d1 g1 vss_rf vss_rf sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X2 vss_rf g1 d1 vss_rf sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X3 d2 d1 vss_rf vss_rf sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X4 vss_rf d1 d2 vss_rf sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X5 vss_rf vss_rf vss_rf vss_rf sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X6 xgm_vrep1 xgm_vrep1 vss_rf vss_rf sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X7 d1 g1 vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
C0 g1 vss_rf 1.2f
.ends
