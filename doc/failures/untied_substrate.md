# Blocks without a substrate tap

A drawn block with no tap leaves its substrate untied. Magic then puts the wiring's capacitance to the substrate on a node of its own, and the sign-off ties that node to the simulator's ground through 1 mohm. In a whole-circuit bench that node is board ground, not vss behind the package ground, so the block's bottom plates and buses returned about 1 pF (ligain_decap) and 0.3 pF (ligain_sense) to an ideal ground.

ligain_decap and ligain_rfnet now carry a p tap strip under their vss metal. ligain_sense had no vss pin, so its cell gained one, joined to vss in cells/ligain.spice and rail_loop and to the ground in the block benches, and the script draws a tap strip below the bank with its label. No extracted netlist of a drawn block now holds an untied substrate node.
