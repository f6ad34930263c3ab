# Rail loop break against board ground

With the package ground added to the rail_loop fixture (0.2 nH and 0.05 ohm from vss to board ground), rail_pm read 0 deg at tt and slow, and at the cold crossings, while the margin at the crossover stayed at 85 to 93 deg. The sign check had thrown the margin away, because the loop-gain phase at 10 kHz had moved from -81 deg to -131 to -145 deg.

The loop break held xin against board ground through the 1 F injection capacitor. The error amplifier and the replica ride on vss, so every change of the chain current moved vss by its drop across the 0.05 ohm and appeared at the amplifier's input as a differential signal. That is a second loop through the ground resistance, which the circuit does not have, because the rail and vrep move together with vss. With the ground's resistance set to zero the phase returned to -81 deg.

The injection source now returns to vss inside the fixture, and the loop gain is taken from the rail and xin against vss. The phase at 10 kHz is -61 to -81 deg again and the margin 82.7 to 91.4 deg at the three corners.

With the gain stages and their replicas moved to vss_rf, the same symptom came back: rail_pm read 0 deg at tt on the schematic, with the phase at 10 kHz at -133 to -142 deg. The drive was still held against vss, but vrep now rides on vss_rf, so the chain current's drop in vss_rf's 0.05 ohm reached the amplifier's inputs as a difference again, a loop of about unity gain at 10 kHz that the break does not open. The drive and both readings now take vss_rf as their reference, and the phase at 10 kHz is -82 deg with 84.8 deg of margin at tt.
