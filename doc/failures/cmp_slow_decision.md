# Comparator too slow on a small overdrive

A single-stage comparator (low-Vt pair into long, matched mirrors of l 8, output straight to the kit inverter) met the offset target but took 217 ns to resolve a 1 mV overdrive after a 30 mV input of the other sign. The mirror gates added several picofarads to the diode nodes, and the high-impedance output had to slew about 0.9 V on under 1 uA of signal current. Raising the current fourfold and halving the lengths only brought the delay to 53 ns.

The fix is a preamplifier with res_generic_po loads (gain of about 8) ahead of a smaller second stage of l 2, whose offset is divided by the preamplifier gain. With a stiff source the delay is now 24 ns at tt. Through the 7575 ohm reference resistor it is about 80 ns, set by the resistor and the input pair's gate capacitance, which the sampling point of the search absorbs (the comparator is read six clocks after each step).
