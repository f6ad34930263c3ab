# Logic lost after the first analysis

A deck with ligain_logic that ran an operating point and then a .sp or transient analysis lost the controller in every analysis after the first. Each analysis creates the d_cosim instance again, and the Icarus runtime cannot start a second simulation in the same process ("This VVP simulation has already run and can not be reused", then "mismatched XSPICE/co-simulator input counts: 9/0"). The kit-cell code mux still passes the trim pins, but signoff treats those messages as simulator errors and voids the run.

A deck that contains ligain_logic must therefore run exactly one analysis. The search must be that analysis whenever it is in the deck, so reading the corner's temperature through an operating point before the search is not possible in the same run. A bench that needs more than one analysis must be split into decks, or be a command bench that runs one ngspice process for each analysis.

A controller library built by Verilator instead (ngspice's vlnggen script, with a wrapper module that has one 9-bit input vector and one 12-bit output vector in the bridge order of ligain_logic) ran an operating point followed by two transients in one process, finished the search in both transients, and printed none of these messages. That build is not part of the project yet, so the decks still use the Icarus model.
