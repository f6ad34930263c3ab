* ligain bench harness

* supply through the bond wire, with a ripple for the AC runs that ask for one
vsupply vbond 0 dc {vsup} ac {ripple}
lbond vbond vbw 1n
rbond vbw vdd 0.2

* Defaults of the second edges and the reference current, which leave every run as before. A bench sets
* them on a .param line after this file, because the last definition of a parameter wins.
.param toff=1 tgap=1u ttoff=1 ttgap=1u iref_dc=20u lground=0.2n ripple=0

* package grounds, each its own downbonds to the exposed paddle: vss for the bias, trim and decoupling, vss_rf for
* the gain stages and the RF returns; the ports, the supply and the reference stay on board ground
lgnd vss vss_pad {lground}
rgnd vss_pad 0 0.05
lgnd_rf vss_rf vss_rf_pad {lground}
rgnd_rf vss_rf_pad 0 0.05

* reference current
iiref 0 iref {iref_dc}
riref iref 0 1g
ciref iref 0 2p

* digital pins from 50 ohm sources
vclk clk_s 0 pulse(0 {clock*vsup} 50n 1n 1n 49n 100n {pulses})
rclk clk_s clk 50
venable enable_p 0 pulse({en0*vsup} {vsup} {ton} 1n 1n 1 2)
vendrop enable_s enable_p pulse(0 {-vsup} {toff} 1n 1n {tgap} 2)
renable enable_s enable 50
vtest test_p 0 pulse({te0*vsup} {te1*vsup} {tten} 1n 1n 1 2)
vtedrop test_s test_p pulse(0 {-vsup} {ttoff} 1n 1n {ttgap} 2)
rtest test_s test_en 50
vtrim4 trim4_s 0 {b4*vsup}
rtrim4 trim4_s trim4 50
vtrim3 trim3_s 0 {b3*vsup}
rtrim3 trim3_s trim3 50
vtrim2 trim2_s 0 {b2*vsup}
rtrim2 trim2_s trim2 50
vtrim1 trim1_s 0 {b1*vsup}
rtrim1 trim1_s trim1 50
vtrim0 trim0_s 0 {b0*vsup}
rtrim0 trim0_s trim0 50

* tester inputs on the outputs
cq4 q4 0 1p
cq3 q3 0 1p
cq2 q2 0 1p
cq1 q1 0 1p
cq0 q0 0 1p
cdone done 0 1p

xdut vdd vss vss_rf rfin rfout iref clk enable test_en trim4 trim3 trim2 trim1 trim0 q4 q3 q2 q1 q0 done ligain vlogic={vsup}
