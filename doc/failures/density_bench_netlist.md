# Density bench without the extracted netlist

The first run of signoff/ligain_sense.toml with the current_density row ended in an error on every corner: the command of bench density never read $SIGNOFF_NETLIST, so signoff would not take its figures as the circuit's. The bench only read the layout record beside the GDS.

The bench now reads the netlist that signoff simulates at the corner and stops unless it holds the block's subcircuit, before it loads the record that is checked against the GDS. A test covers a missing, an unreadable and a foreign netlist.
