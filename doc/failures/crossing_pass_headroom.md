# Pass device headroom at slow transistors and 125 C

The headroom table of the architecture asks for at least 0.45 V across the pass device. At the crossing of slow transistors, 125 C, a 1.62 V supply and the low resistor and capacitor corner, the block bench loop_ac gave 0.425 V at code 31, where the chain draws its largest current. The other crossings gave 0.50 to 0.82 V.

The loop still regulates there. Its phase margin is 79 degrees at both codes, its unity-gain frequency is 6.3 to 6.9 MHz, and the whole-circuit start-up settles within 1% in 0.39 us. The miss is therefore a loss of margin against the design target rather than a failure of the block. It can be held by a row of the project's own on loop_ac (pass_vsd_v_code31 at least 0.45 V) in a configuration with this crossing alone. A wider pass device would restore the margin, and that change belongs to the core's cells.
