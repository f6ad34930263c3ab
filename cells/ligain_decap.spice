* ligain_decap

.subckt ligain_decap vdd rail vss

* rail, 64 plates of 30 um
* 64 plates give 103 pF at the low cap corner, under 1 ohm at 2.45 GHz.
xcr0 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr1 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr4 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr5 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr6 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr7 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr8 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr9 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr10 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr11 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr12 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr13 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr14 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr15 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr16 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr17 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr18 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr19 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr20 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr21 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr22 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr23 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr24 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr25 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr26 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr27 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr28 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr29 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr30 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr31 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr32 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr33 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr34 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr35 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr36 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr37 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr38 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr39 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr40 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr41 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr42 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr43 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr44 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr45 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr46 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr47 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr48 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr49 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr50 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr51 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr52 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr53 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr54 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr55 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr56 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr57 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr58 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr59 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr60 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr61 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr62 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr63 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* supply, 16 plates of 30 um
* Four plates sit straight on vdd for the edges of the logic and the DAC bits. The other twelve are
* damped through about 8 ohm of poly, close to the 6 ohm characteristic impedance of the 1 nH bond
* wire and the plates, which drops the supply resonance near 1 GHz from a Q of about 30 to about 2.
xcs0 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* damped part
xrdamp vdd vdamp sky130_fd_pr__res_generic_po w=30 l=5 ; 8.0 ohm at tt with its heads
xcs4 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs5 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs6 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs7 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs8 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs9 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs10 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs11 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs12 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs13 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs14 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs15 vdamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ligain_decap
