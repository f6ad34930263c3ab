# p1db dwell too costly for a whole-circuit transient

The p1db bench steps the tone's power every 6 ns, far shorter than the rail loop's settling after a load step (0.12 to 0.25 us for the MSB step in loop_step, 0.26 to 0.41 us for start-up), so it reads compression before the bias has followed the drive. One attempt was made to hold each step near compression for longer than that settling, aiming at the stretch row (-5 dBm of output at tt).

The attempt kept the search and the -40 dBm step of 6 ns, then held five steps from -24 to -16 dBm for 200 ns each. It forced 20 ps time steps only in the 12-period windows that are read (at the end of each step, and 1.1 ns into it, to show the unsettled reading beside the settled one), and let the simulator pick its own steps in between. Run as `signoff sim signoff/ligain.toml p1db --corner tt` on the working tree of 2026-12-22, it had not finished when signoff stopped it after 30 minutes, so it gave no figure. A shorter probe with 20 ps steps throughout, holding -20 dBm for 400 ns, had not finished after 20 CPU-minutes either. The whole circuit costs about 8 ms a time point. With 20 ps steps that is more than 2.5 CPU-seconds for each nanosecond of tone, and the simulator's own steps in the attempt above still cost more than 1.5.

The bench therefore keeps its 6 ns steps. On the same working tree, with the retuned chain, that ladder gives -4.38 dBm (`signoff sim signoff/ligain.toml p1db --corner tt`, 648 s of wall time on a loaded machine), which meets the stretch row but is read before the bias has followed the drive. The small-signal gain is 15.43 dB, and the gain falls to 14.68 dB at -20 dBm and 13.72 dB at -16 dBm of input. Two ways are open to a settled reading:

- The bias that the drive can move is slower than 6 ns in two places. The gate filter of the first stage (about 15 squares of poly into about 10 pF of MIM, a few nanoseconds) carries the DC that the feedback resistor passes when stage 1's drain drops under drive, and the rail droops by the extra chain current times the loop's response time over the 100 pF of decoupling before the loop restores it. A dwell of 50 ns holds several time constants of the first, and the rail's droop stays under 1 mV for a 1 mA step, so 50 ns is the shortest hold worth trying. Five such steps and the search cost about 7 to 13 CPU-minutes at tt.
- A command bench can run the search once, then the power steps at the code found on the trim pins, with enable high from the start. The RF process then skips the 9.6 us of search, and each step can be run in a process of its own, two at a time.
