# Touchstone bench: code sweep stopped at slow

## Failure

The touchstone bench sweeps the trim pins' sources through all 32 codes in one DC analysis of the whole circuit, because a deck with the logic in d_cosim can run one analysis only. The first `make touchstone` stopped at code 30 at slow with "Too many analog/event-driven solution alternations". During gmin stepping on the way to that point the comparator's output swung through mid-rail at the bridge into the logic, and each crossing counts as an alternation, past ngspice's default limit of 10. The comparator itself sat at 3 nV in every converged point, since it is off in normal mode.

## Fix

The sweep's deck raises `maxopalter` to 100. An operating point at code 30 alone gives 7.3672 mA, the sweep's value, and the bench fails if the sweep's current at the trimmed code differs from an operating point's by more than 0.05%. After the fix all three corners pass (datasheet record, commit 970b9db).
