# Second analysis voided the loop benches

The first rail_loop and startup decks stepped through codes 0 and 31 with alterparam and reset, and ran op and ac (or one transient) for each. ligain_logic holds its controller in d_cosim, and Icarus can run only once in an ngspice process. Every analysis after the first came up with a controller of zero ports, and ngspice warned about the mismatched port counts. The figures were right, but signoff voids a run with that warning.

Each deck now runs exactly one analysis. rail_loop holds two copies of the analog blocks behind one ligain_logic, and the copy at code 31 takes the logic's code outputs through kit inverters (sky130_fd_sc_hd__inv_2). startup runs one transient, in which enable rises with code 0, falls, and rises again after the trim pins have moved to code 31. The rail has decayed to about 0.5 V before the second start, against 0.33 to 0.51 V before the first, so the second start is no easier than a cold one at the slow and fast corners.
