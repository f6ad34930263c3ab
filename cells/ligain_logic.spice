* ligain_logic

.subckt ligain_logic vdd vss clk enable test_en t4 t3 t2 t1 t0 cmp c4 c3 c2 c1 c0 tst en
+ q4 q3 q2 q1 q0 done vlogic={vdd}

* input buffers
xbclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
xben enable vss vss vdd vdd enable_b sky130_fd_sc_hd__buf_2
xbtest test_en vss vss vdd vdd test_b sky130_fd_sc_hd__buf_2
xbt4 t4 vss vss vdd vdd t4_b sky130_fd_sc_hd__buf_2
xbt3 t3 vss vss vdd vdd t3_b sky130_fd_sc_hd__buf_2
xbt2 t2 vss vss vdd vdd t2_b sky130_fd_sc_hd__buf_2
xbt1 t1 vss vss vdd vdd t1_b sky130_fd_sc_hd__buf_2
xbt0 t0 vss vss vdd vdd t0_b sky130_fd_sc_hd__buf_2
xbcmp cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__buf_2

* enable for the analog blocks
xben_out enable_b vss vss vdd vdd en sky130_fd_sc_hd__buf_4

* bridges and controller
* Inputs and outputs follow the port order of ligain_ctrl. The controller's own tst output
* stays unbridged, because the kit gate below drives the tst pin.
* The deck must define the model ligain_ctrl_cosim, because signoff fills in $ROOT only in
* the deck and d_cosim needs the full path of build/rtl/ligain_ctrl.vvp.
aadc [clk_b enable_b test_b t4_b t3_b t2_b t1_b t0_b cmp_b]
+ [clk_d enable_d test_d t4_d t3_d t2_d t1_d t0_d cmp_d] to_digital
actrl [clk_d enable_d test_d t4_d t3_d t2_d t1_d t0_d cmp_d]
+ [c4_d c3_d c2_d c1_d c0_d tst_d q4_d q3_d q2_d q1_d q0_d done_d] ligain_ctrl_cosim
adac [c4_d c3_d c2_d c1_d c0_d q4_d q3_d q2_d q1_d q0_d done_d]
+ [c4_a c3_a c2_a c1_a c0_a q4_a q3_a q2_a q1_a q0_a done_a] to_analog

* The bridges' levels follow vlogic, the supply of the kit cells around them, which a bench that trims at
* 1.8 V sets apart from the corner's vdd.
.model to_digital adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=100p t_fall=100p)

* code mux in kit cells
* d_cosim holds its outputs at zero in a DC operating point, so the mux of ligain_ctrl is
* repeated here in transistors to let an operating point or .sp analysis see the trim pins.
xtst enable_b test_b vss vss vdd vdd tst sky130_fd_sc_hd__and2_4
xmc4 t4_b c4_a tst vss vss vdd vdd c4 sky130_fd_sc_hd__mux2_4
xmc3 t3_b c3_a tst vss vss vdd vdd c3 sky130_fd_sc_hd__mux2_4
xmc2 t2_b c2_a tst vss vss vdd vdd c2 sky130_fd_sc_hd__mux2_4
xmc1 t1_b c1_a tst vss vss vdd vdd c1 sky130_fd_sc_hd__mux2_4
xmc0 t0_b c0_a tst vss vss vdd vdd c0 sky130_fd_sc_hd__mux2_4

* result buffers
xbq4 q4_a vss vss vdd vdd q4 sky130_fd_sc_hd__buf_2
xbq3 q3_a vss vss vdd vdd q3 sky130_fd_sc_hd__buf_2
xbq2 q2_a vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xbq1 q1_a vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xbq0 q0_a vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
xbdone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2
.ends ligain_logic
