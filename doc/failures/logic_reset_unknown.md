# Trim logic: outputs unknown after reset

## Failure

The reset test holds enable low from time zero and reads ligain_ctrl's outputs with the clock running and with it stopped. On the controller of commit 842199d it counted 12 unknown output bits, all with the clock stopped. The reset flops are clocked on `posedge clk or negedge enable`, and an enable that is low from time zero gives Icarus no falling edge, so the flops stay unknown until the first clock edge. The clock may be stopped outside test mode, so trim_code and done could read x indefinitely in simulation.

## Fix

The reset flops take a copy of enable made by an `always_comb`, which the language runs once at time zero after every always procedure has started, so the flops see the edge. A continuous assignment in its place was tried and left the outputs unknown in Icarus. The copy synthesises to a wire. The reset test now counts 0 unknown bits (logic_bench in the CI run of commit 72b1c4d), and the whole-circuit function bench still finds code 16 at tt with the controller in d_cosim.
