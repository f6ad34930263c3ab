* stand-in comparator with a known input offset
vsupply vdd 0 1.8
vcm inn 0 0.9
vdiff inp inn 0
bcomparator out 0 v = 0.9 * (1 + tanh((v(inp) - v(inn) - OFFSET) * SLOPE))
rload out 0 1meg
