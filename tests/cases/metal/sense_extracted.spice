* ligain_sense, extracted by Magic
.subckt ligain_sense pass_out rail rail_cmp rail_ea ref
X0 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.60001
X1 rail pass_out sky130_fd_pr__res_generic_po w=4 l=206.60001
X2 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.60001
X3 pass_ref ref1 sky130_fd_pr__res_generic_po w=4 l=206.60001
X4 ref1 ref sky130_fd_pr__res_generic_po w=4 l=206.60001
R5 rail rail_cmp sky130_fd_pr__res_generic_m4 w=1 l=2
R6 pass_out pass_ref sky130_fd_pr__res_generic_m2 w=0.5 l=1.1
Rfloat0 net_231_n12_9_m4 0 1e15
Cw0 pass_out untied_substrate 3.0913e-13
.ends ligain_sense
