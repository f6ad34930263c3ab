* Typical values with one line out of the kit's form
.param sw_sky130_fd_pr__res_generic_m1_rs = {0.1+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m2_rs = {0.1+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m3_rs = {0.05+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m4_rs = {0.05+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m5_rs = {0.02+corner_factor*0.0}
.param sw_rcvia = {4.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.26,1))
.param sw_rcvia2 = 3.0 + corner_factor
.param sw_rcvia3 = {3.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.21,1))
.param sw_rcvia4 = {3.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.21,1))
.param sw_rcl1 = {10.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.39,1))
.param sw_rl1 = {12.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
