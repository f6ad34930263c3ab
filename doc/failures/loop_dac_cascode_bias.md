# DAC cascode bias out of its window at the corners

The PMOS units were first pfet_01v8_lvt at W 8 um, L 0.5 um (W/L 16), with the cascode gate (vcas) taken from a long, narrow diode. Two failures followed:

- With the diode at W 1 um, L 4 um, vcas sat near 0.1 V at tt, so the units and their cascodes were in triode. The replica current at code 16 moved by 15% over the supply range.
- With a wider diode the tt and slow corners worked, but at ff 125 C the units need only 0.31 V of Vsg. The reference branch ties the unit gates below its cascode, which then needs the unit Vsg to exceed the unit Vsd plus the cascode's saturation voltage. There was no room left, the reference cascode went into triode, and code 16 gave 755 uA with a supply sensitivity of 2.5%.

The units are now W 4 um, L 1 um (W/L 4), which holds Vsg at 0.41 V or more at ff 125 C, and vcas comes from a diode (W 2 um, L 1 um at 20 uA) at four times the unit density. Each unit then keeps about one overdrive of Vsd at every corner, and the outputs keep at least 0.3 V of headroom to vrep at the slow corner.
