# DAC supply sweep at a low-supply crossing

At the crossing of fast transistors, 125 C and a 1.62 V supply, the block bench loop_dac gave a replica current at code 16 that moved by -6.45% from 1.62 to 1.98 V, against 0.48 to 0.52% at the cold crossings and -0.62% at slow transistors, 125 C and 1.62 V.

The cause is in the bench. loop_dac drives enable, test and the code pins at {vsup}, the corner's supply, and then sweeps only the supply source from 1.62 to 1.98 V. At a 1.62 V corner every pin that should sit at vdd is 0.36 V below it at the top of the sweep, which half opens the PMOS steering devices of the DAC when the transistors are fast and hot. In the circuit the kit buffers of ligain_logic drive those pins from vdd itself, so the whole-circuit row supply_drift (trimmed bench) is the figure that counts.

loop_dac now drives enable, test and the code pins from voltage-controlled sources that follow the supply pin (vbond) through their 50 ohm resistors, as the kit buffers do in the circuit. At tt the bench gives the same currents as before (441, 601 and 750 uA at codes 0, 16 and 31) and 0.47% over the supply range. doc/crossings.md gives the figure at the crossings after the change.
