# Model: load fit without convergence at fast

## Failure

Once the model's block deck returned vss to board ground through the package (0.2 nH and 0.05 ohm, as every bench does), the load fit at fast stopped on the function-evaluation limit of the trust-region method and the bench failed. At tt and slow it converged, with one of the two loads on its lower bound of 0 S and the loads' temperature slope on its bound of 2%/C. The common ground adds coupling between the stages that the model's form does not have, and the fit moves it into the match term. Along the bound the two loads trade against each other and against the match term with almost no change in the residual, and the trust-region method crawled along that valley. A source-degeneration term for both stages lowered the residual to 0.09 dB but left the loads and the match term just as loosely tied, with the match term near 30 dB.

## Fix

The fit tries the box method of the same solver when the trust-region method does not converge. The form, the bounds and the check on convergence are unchanged. The fit's largest residual over its grid is now 0.16 to 0.26 dB (slow and fast) against 0.13 to 0.15 dB without the package ground, and the model is within 0.08 dB of the whole circuit at the points off the grid at every corner. The fitted loads are effective values only.
