* ligain_sense, extracted by Magic
.subckt ligain_sense pass_out rail ref
X0 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.60001
X1 rail pass_out sky130_fd_pr__res_generic_po w=4 l=206.60001
X2 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.60001
X3 pass_out ref1 sky130_fd_pr__res_generic_po w=4 l=206.60001
X4 ref1 ref sky130_fd_pr__res_generic_po w=4 l=206.60001
Cw0 pass_out untied_substrate 3.0913e-13
.ends ligain_sense
