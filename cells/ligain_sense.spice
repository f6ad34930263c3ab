* ligain_sense

* Every unit is 2525 ohm of res_generic_po (w 4, l 206.6), sized so that the ratio
* mismatch stays under 0.9% at 3 sigma. Each sense unit carries 77 uA at code 31.
* Each input senses through a tap of its own: the comparator on the rail bus and the
* reference chain on the pass_out bus, both at the chain's seat, and the error amplifier
* on the rail tab's outer edge, at the rail pin where the route to the coils leaves.
.subckt ligain_sense pass_out rail rail_cmp rail_ea ref vss

* sense resistor, 101 units in parallel (25.0 ohm)
xs0 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs1 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs2 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs3 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs4 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs5 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs6 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs7 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs8 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs9 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs10 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs11 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs12 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs13 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs14 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs15 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs16 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs17 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs18 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs19 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs20 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs21 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs22 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs23 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs24 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs25 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs26 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs27 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs28 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs29 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs30 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs31 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs32 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs33 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs34 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs35 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs36 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs37 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs38 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs39 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs40 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs41 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs42 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs43 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs44 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs45 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs46 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs47 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs48 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs49 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs50 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs51 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs52 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs53 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs54 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs55 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs56 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs57 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs58 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs59 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs60 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs61 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs62 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs63 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs64 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs65 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs66 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs67 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs68 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs69 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs70 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs71 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs72 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs73 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs74 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs75 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs76 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs77 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs78 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs79 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs80 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs81 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs82 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs83 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs84 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs85 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs86 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs87 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs88 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs89 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs90 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs91 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs92 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs93 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs94 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs95 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs96 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs97 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs98 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs99 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6
xs100 pass_out rail sky130_fd_pr__res_generic_po w=4 l=206.6

* reference resistor, 3 units in series (7575 ohm, 303 x Rsense)
xr0 pass_ref ref1 sky130_fd_pr__res_generic_po w=4 l=206.6
xr1 ref1 ref2 sky130_fd_pr__res_generic_po w=4 l=206.6
xr2 ref2 ref sky130_fd_pr__res_generic_po w=4 l=206.6

* Kelvin taps, drawn as the kit's metal resistors so that LVS holds where each input senses
* ref: 0.28 ohm in series with 7575 ohm; cmp and ea: gate loads only, so no drop
rtap_ref pass_out pass_ref sky130_fd_pr__res_generic_m2 w=0.5 l=1.1
rtap_cmp rail rail_cmp sky130_fd_pr__res_generic_m4 w=1 l=2
rtap_ea rail rail_ea sky130_fd_pr__res_generic_m4 w=1 l=2
.ends ligain_sense
