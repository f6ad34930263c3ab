* Resistor cards in the kit's form, with round numbers
.param   tc1rl1=   1.0e-3
.param   tc2rl1=   0.0
.param   tc1rcl1=  1.0e-3
.param   tc2rcl1=  0.0
.param   tc1rvia=  1.0e-3
.param   tc2rvia=  0.0
.param   tc1rvia2= 2.0e-3
.param   tc2rvia2= 0.0
.param   tc1rvia3= 2.0e-3
.param   tc2rvia3= 0.0
.param   tc1rvia4= 2.0e-3
.param   tc2rvia4= 0.0
.param   tc1sky130_fd_pr__res_generic_m1=   4.0e-3
.param   tc2sky130_fd_pr__res_generic_m1=   1.0e-6
.param   tc1sky130_fd_pr__res_generic_m2=   4.0e-3
.param   tc2sky130_fd_pr__res_generic_m2=   0.0
.param   tc1sky130_fd_pr__res_generic_m3=   4.0e-3
.param   tc2sky130_fd_pr__res_generic_m3=   0.0
.param   tc1sky130_fd_pr__res_generic_m4=   4.0e-3
.param   tc2sky130_fd_pr__res_generic_m4=   0.0
.param   tc1sky130_fd_pr__res_generic_m5=   4.0e-3
.param   tc2sky130_fd_pr__res_generic_m5=   0.0
.model sky130_fd_pr__res_generic_l1 r tc1 = {tc1rl1} tc2 = {tc2rl1} rsh = {sw_rl1} dw = {"-sw_rl1_dw/2-li_dw/2"} tref = 30
.model sky130_fd_pr__res_generic_m1 r tc1 = {tc1sky130_fd_pr__res_generic_m1} tc2 = {tc2sky130_fd_pr__res_generic_m1} rsh = {sw_sky130_fd_pr__res_generic_m1_rs} dw = {"-sw_m1_dw/2-m1_dw/2"} tref = 30
.model sky130_fd_pr__res_generic_m2 r tc1 = {tc1sky130_fd_pr__res_generic_m2} tc2 = {tc2sky130_fd_pr__res_generic_m2} rsh = {sw_sky130_fd_pr__res_generic_m2_rs} dw = {"-sw_m2_dw/2-m2_dw/2"} tref = 30
.model sky130_fd_pr__res_generic_m3 r tc1 = {tc1sky130_fd_pr__res_generic_m3} tc2 = {tc2sky130_fd_pr__res_generic_m3} rsh = {sw_sky130_fd_pr__res_generic_m3_rs} dw = {"-sw_m3_dw/2-m3_dw/2"} tref = 30
.model sky130_fd_pr__res_generic_m4 r tc1 = {tc1sky130_fd_pr__res_generic_m4} tc2 = {tc2sky130_fd_pr__res_generic_m4} rsh = {sw_sky130_fd_pr__res_generic_m4_rs} dw = {"-sw_m4_dw/2-m4_dw/2"} tref = 30
.model sky130_fd_pr__res_generic_m5 r tc1 = {tc1sky130_fd_pr__res_generic_m5} tc2 = {tc2sky130_fd_pr__res_generic_m5} rsh = {sw_sky130_fd_pr__res_generic_m5_rs} dw = {"-sw_m5_dw/2-m5_dw/2"} tref = 30
.model mrcl1 r tc1 = {tc1rcl1} tc2 = {tc2rcl1} res = {rcl1} tref = 30
.model mrcvia r tc1 = {tc1rvia} tc2 = {tc2rvia} res = {rcvia} tref = 30
.model mrcvia2 r tc1 = {tc1rvia2} tc2 = {tc2rvia2} res = {rcvia2} tref = 30
.model mrcvia3 r tc1 = {tc1rvia3} tc2 = {tc2rvia3} res = {rcvia3} tref = 30
.model mrcvia4 r tc1 = {tc1rvia4} tc2 = {tc2rvia4} res = {rcvia4} tref = 30
