* stand-in netlist with the blocks that the command benches need
.subckt ligain_core a
.ends
.subckt ligain_ea a
.ends
.subckt ligain_cmp a
.ends
.subckt ligain_sense a
.ends
.subckt ligain_ind a
.ends
.subckt ligain_rfnet a
.ends
.subckt ligain_decap a
.ends
.subckt ligain_logic a
.ends
