# DAC reference copy moved with the supply

The first DAC fed its PMOS reference branch from a plain nfet_01v8 copy of the iref diode (W 20 um, L 5 um). The copy's drain sits at vdd minus the unit Vsg, so it follows the supply one for one. The copy's output conductance in the kit's model is about 3.5%/V even at L = 10 um, so the replica current at a fixed code moved by 1.3% from 1.62 to 1.98 V before the PMOS side added its own share.

The copies now have a wide-swing cascode. A res_generic_po resistor (w 1 um, l 400 um) between the iref pin and nbias lifts the cascode gates about 0.4 V above nbias, and the diode has the same cascode, so every copy runs at the diode's own Vds. The replica current at code 16 now moves by 0.40 to 0.47% over the supply range at every corner (supply_sens_pct of `signoff sim signoff/ligain.toml loop_dac --corner C --samples 0`, working tree of 2026-12-22).
