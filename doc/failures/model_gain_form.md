# Model: S21 too steep against the chain current

## Failure

The first form of the model's S21 took each stage alone, with gain (gm - 1/Rf) / (G_load + 1/Rf), and a match term in dB. Fitted to the block runs at tt (bias loop and chain at codes 0, 7, 24 and 31 and at -40, 27 and 125 C, working tree of 2026-12-22), it left residuals of up to 0.92 dB over the grid and missed the grid points at -10 and 85 C by up to 0.88 dB. Its S21 rose 4 dB from code 0 to code 31 where the transistors rose 2.3 dB. The stage-alone form leaves out that stage 2's feedback loads stage 1's drain with its Miller-multiplied conductance, which grows with stage 2's gain and so cancels part of each rise in gm.

A first pass on the device runs also read the same gm at every temperature, because the deck set the temperature before `reset`, which restores the deck's own. The temperature is now set after each reset.

## Fix

Stage 1's load includes stage 2's feedback conductance times one plus stage 2's gain. A version that also modelled the gate node's source conductance fitted no better, with that conductance at its upper bound, so the gate is taken as driven by the input match. With the Miller term the fit's largest residual over the grid is 0.13 dB at tt and the off-grid points at -10 and 85 C agree within 0.17 dB. In the CI run of commit 72b1c4d the residual is 0.13 to 0.15 dB at the three corners, and the model is within 0.11 dB of the whole circuit at the trimmed code.

The fitted loads are effective values. At tt the fit puts stage 2's load at 0 S, its lower bound, and a slope of 1.2%/C on both loads, so the match term carries the output port's loading.
