# Idle DAC bits leaked into the replica when hot

A bit was first turned off by pulling its cascode gate to vdd. At ff 125 C an lvt cascode with Vsg = 0 still passes tens of microamperes, so code 0 gave 505 uA against 442 uA at tt, and the error changed with the code.

An idle bit is now steered to vss by a second cascode, so its units stay on and its output cascode sees a reverse Vgs of about 0.3 V. Code 0 gives 445 uA at the fast corner (`signoff sim signoff/ligain.toml loop_dac --corner fast --samples 0`, working tree of 2026-12-22). The steering also keeps the unit drains at a fixed voltage when a bit toggles, which helps the settling after a code step.
