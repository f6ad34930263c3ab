# Blocks without a substrate tap

A drawn block with no tap leaves its substrate untied. Magic then puts the wiring's capacitance to the substrate on a node of its own, and the sign-off ties that node to the simulator's ground through 1 mohm. In a whole-circuit bench that node is board ground, not vss behind the package ground, so the block's bottom plates and buses returned about 1 pF (ligain_decap) and 0.3 pF (ligain_sense) to an ideal ground.

ligain_decap carries a p tap strip under its vss metal. ligain_sense had no vss pin, so its cell gained one, joined to vss in cells/ligain.spice and rail_loop and to the ground in the block benches, and the script draws a tap strip below the bank with its label. The extracted netlists of ligain_decap, ligain_sense, ligain_core, ligain_ea and ligain_cmp hold no untied substrate node.

## ligain_rfnet

ligain_rfnet still extracts an untied_substrate node. Its tap strip lies along the bottom edge, tied to vss_rf through the gate filter's grounded plate, and the whole block is drawn under the kit's substrate marker (GDS 81/53, isosub in Magic's tech file), so that a level above keeps its substrate apart from the one that vss taps. Magic joins the tap to the marked region, but it puts the wiring's capacitance to the substrate on the substrate outside the marker, which inside this block has no tap. In the extraction of the drain-shunt pick (`signoff run signoff/ligain_rfnet.toml`, working tree on commit ecd1189 with the pick committed as d50aad3, and the same figures in the CI run of commit 08fe658) that node carries 1.5 to 6.2 fF from each net (6.2 fF from railg, 3.6 fF from d2, 2.5 fF from d1 and 1.9 fF from g1) and 24.6 fF to vss_rf, and signoff ties it to board ground through 1 mohm. The extractions of the other drawn blocks, ligain_core, ligain_ea, ligain_cmp, ligain_sense and ligain_decap, in the CI run of commit 08fe658 were searched for the node, and none holds it. In the whole-circuit benches these few femtofarads return to board ground rather than through vss_rf's 0.2 nH. At 2.45 GHz that is a small change. The bench of rfnet_shunt reads the current in vss_rf, which does not carry them, so it reads each node's capacitance to that node from the extracted netlist and adds it to the node's figure.

Four markers were tried on the drawn block with `signoff extract signoff/ligain_rfnet.toml ligain_rfnet` (commit 32d3491's cells). With no marker the wiring's capacitance went to vss_rf and no untied node was left, but a level above would then join vss_rf to vss through the substrate. A marker that covered the whole block, with or without a margin of 1 or 2 um on any side, left the node untied. A marker inset from the block's edges so that the tap strip crossed its edge tied everything to vss_rf, again through the substrate outside the marker, which a level above would join to vss. A marker inset so that the tap lay outside it left the marked region floating. The marker stays over the whole block, and the top level, which joins the substrate regions of the RF blocks, is where the RF ground's substrate must be closed.

