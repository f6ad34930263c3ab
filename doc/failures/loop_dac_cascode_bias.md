# DAC cascode bias out of its window at the corners

The PMOS units were first pfet_01v8_lvt at W 8 um, L 0.5 um (W/L 16), with the cascode gate (vcas) taken from a long, narrow diode. Two failures followed:

- With the diode at W 1 um, L 4 um, vcas sat near 0.1 V at tt, so the units and their cascodes were in triode. The replica current at code 16 moved by 15% over the supply range.
- With a wider diode the tt and slow corners worked, but at ff 125 C the units need only 0.31 V of Vsg. The reference branch ties the unit gates below its cascode, which then needs the unit Vsg to exceed the unit Vsd plus the cascode's saturation voltage. There was no room left, the reference cascode went into triode, and code 16 gave 755 uA with a supply sensitivity of 2.5%.

The units are now W 6 um, L 1.5 um (W/L 4), which holds Vsg at 0.58 V or more at ff 125 C, and vcas comes from a diode (W 2 um, L 1 um at 20 uA) at four times the unit density. Every cascode has L = 0.7 um. Each unit then keeps about one overdrive of Vsd at every corner (0.28 V at ss, 1.62 V and -40 C, and 0.40 V at ff, 1.8 V and 125 C), and the output cascodes keep at least 0.30 V of Vsd at the slow corner, at code 31 with vrep at 1.04 V. These are operating points of the DAC alone with the replicas as its load, working tree of 2026-12-22. The lengths were chosen for the temperature drift of the trimmed current (Trimmed current drifts at fast and 125 C, section Fix in the DAC).
