# Error amplifier gain after fingering

The schematic error amplifier gives 72.0 dB of open-loop gain at tt and 67.6 dB at fast across the pass gate's window. Drawn, with the mirror in 2 um fingers and the second stage in 4 um fingers, the extracted block reads 65.7 dB at fast, because the shorter fingers have more output conductance at 125 C. Single 4 um mirror devices gave 66.3 dB, 2 um second-stage fingers 65.4 dB, and 10 um input fingers no change (65.2 dB).

A first bound for the row took the pass device's whole Vsg span over the corners, 0.52 V, as the gate's move, which asks for 67.7 dB, and the extracted fast corner missed it. That span includes the part that the trim takes out. The row ea_gain now takes the gate's move from the 27 C, 1.8 V trim to each corner at the same code, 0.393 V at most (loop_ac on the schematic), against a tenth of the plan's 1.5% drift budget, which asks for 65.3 dB. The drawn block meets it at fast with 0.4 dB to spare. The trimmed current's temperature and supply drift rows measure the same error in the whole circuit.
