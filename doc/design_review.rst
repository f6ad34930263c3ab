Design review
=============

The plan was read against the specification before any circuit was drawn. Each
finding below was worked as a concrete failing case, and the plan was changed for
each. Cases R1 to R9 come from the first review of the plan and C1 to C3 from a second one.
Cases L1 to L10 come from a review of the landed circuit of the first step, with one more
reader working through the later steps against the circuit as built, and H1 keeps the pass
device's headroom at the slow corner. Cases D1 to D10 come from a review of the built
specification, which found figures that held only under conditions a packaged part does
not have. Cases B1 to B8 come from drawing every analog block but the coils, when
every whole-circuit row began to simulate them extracted. Cases E1 to E7 come from a review
of the drawn blocks, which looked for what a capacitance-only extraction and the benches
cannot see. E2 and E4 belong to the drawing of the top level and are marked for it. Cases
G1 to G10 come from a review of the part with two grounds; G5 belongs to the drawing of the
top level and G6 and G7 to the modes, and are marked for them. The last
column names the run that covers the case, and a case whose check still misses stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the rail on the error amplifier's inverting input, the inverting pass
       device closes a positive loop. The rail latches near 1.2 V at about 25 mA.
     - serious
     - The rail goes to the non-inverting input and vrep to the inverting one.
       The loop-gain phase at 10 kHz is printed beside the margin, so a sign
       error can't pass as a margin.
     - rail_loop (rail_pm), startup, fault ea_inputs_swapped on function_tt
   * - R2
     - The inductor's full Q loss in series dropped 46 mV across the interstage
       inductor, so the second stage ran about 30% below the replica's density.
     - serious
     - The Q loss is a parallel resistor and only the metal resistance is in
       series. C3 revisits the size of that resistance.
     - trimmed (stage currents printed), sizing tests
   * - R3
     - gm falls 1.3 to 1.5 times from -40 to 125 C at a fixed current, which moves
       two plain stages by about 6 dB against a 4 dB spread.
     - serious
     - Each stage gets a poly shunt-feedback resistor from drain to gate, and the
       sizing script picks for a spread of 3 dB or less.
     - trimmed (s21, s21_peak, spread goal), sizing tests
   * - R4
     - With the inductor as the gate node's only loss, the input match had a Q near
       5 and missed S11 at the band edges of the slow and fast corners.
     - serious
     - The feedback resistor lowers the gate node's resistance and the match's Q.
       The sizing script checks S11 at the band edges.
     - trimmed (s11) at every corner, sizing tests
   * - R5
     - A ratio of 300 trips at exactly 6.0 mA, so the search lands 0 to 2% low.
     - serious
     - Rref is 303 times Rsense, so the trip point is 6.06 mA, half an LSB above
       6.0 mA. The bench's iref source has 1 Gohm in parallel.
     - trimmed (current, current_mismatch)
   * - R6
     - A 12 us transient could not hold the untrimmed point and a 32 + 5 x 16 cycle
       search.
     - moderate
     - The waits come from the rail's measured settling and the bench's stop time
       follows the sequence. The bench fails when done is low at the end.
     - trimmed, function
   * - R7
     - With iref missing, or a part out of range, the search raises done with 00000
       or 11111.
     - moderate
     - The DAC range puts the offset plus 3 sigma within codes 1 to 30, so codes 0
       and 31 mean reject. The comparator's output is held low while it is off, and a
       weak keeper of under 1 uA holds it low while the comparator has no bias, so a
       missing reference ends the search on code 31 at every corner. Without the
       keeper the search ended on code 16 at fast.
     - failure_modes (iref_open_done, iref_open_rejected, iref_open_chain) at tt,
       doc/failure_modes.md at slow and fast; logic_bench (comparator stuck high
       and low, codes 0 and 31 with done)
   * - R8
     - test_en falling mid-search left the search running against a powered-down
       comparator.
     - moderate
     - test_en low aborts the search and clears done.
     - failure_modes (abort_done, abort_current) at tt, doc/failure_modes.md at
       slow and fast; logic_bench (test_en dropped at each bit and in the start wait)
   * - R9
     - CI counted 33 to 40 minutes on 8 cores against 30.
     - moderate
     - The shorter search, a timed bench table in the README, and one ngspice
       process a corner for the model's sweep.
     - bench times in the README
   * - C1
     - The trimmed bench searched at each corner's own supply, so the search removed any
       supply error. A part trimmed at 1.8 V must hold its current from 1.62 to
       1.98 V, and the DAC's mirrors see the whole supply change.
     - serious
     - The trimmed bench searches at 1.8 V and 27 C and then measures at the
       corner's supply and temperature. The DAC's NMOS copies and PMOS units are
       cascoded, which holds the replica current at a fixed code within 0.53 to
       0.70% over the supply range at every corner.
     - trimmed (row supply_drift of the project's own, and current at slow and
       fast), block bench loop_dac
   * - C2
     - A first-stage loop gain of 3 needs an input conductance of three times the
       source's, so S11 can't reach -7 dB, and a matched first stage can't hold its
       gain. Two tuned stages swing 4.65 dB with gm alone.
     - serious
     - The sizing script searches the whole loaded network at the nine corner and
       temperature points with the kit's resistor corners. A large first stage with
       strong feedback and a light second stage gave a 2.95 dB spread. Diode loads
       were tried and spread more.
     - trimmed (s11, s21, s21_peak, spread goal), block benches rf_chain and
       rf_feedback_swing, sizing tests
   * - C3
     - A spiral's metal resistance is about 1 ohm per nH, not 0.1. With 10 ohm in the
       interstage coil, the second stage's gate sits 30 mV below the replica and
       drifts 12 mV more by 125 C, about 3% of the chain current.
     - serious
     - ligain_ind carries 1 ohm per nH of metal in series with the kit's thick-metal
       temperature coefficients. The replica is fed through a metal resistor that
       reproduces the chain's average gate drop. A single replica matched only
       the mean of the two stages' drops and drifted 1.52% at fast and 125 C. Each
       stage now has its own replica fed through its own met4 lift, and the DAC's units
       and cascodes are longer, so the whole circuit drifts at most +0.60% (fast,
       125 C) in the CI run of commit fc7cacc.
     - trimmed (row temperature_drift of the project's own, current at -40 and
       125 C, stage currents printed), block bench rf_chain
   * - L1
     - rcomp, the replica's lift by the chain's gate drop, was an ideal resistor
       inside the core to be drawn, which LVS refuses. Drawn as plain met4, a C-only
       extraction shorts it, and the trimmed current then drifts about -3% at 125 C.
     - serious
     - The lift is the kit's met4 resistor card, drawn under the met4 resistor
       marker so that Magic extracts it as sky130_fd_pr__res_generic_m4. The sizing
       script, the cell and its test use the card.
     - lvs of ligain_core, the sizing netlist tests, current and
       temperature_drift on the extracted core
   * - L2
     - The command benches appended the schematic core whenever the netlist lacked
       it, so the rows of the extracted core could have run the schematic without a word.
     - serious
     - Every bench lists ligain_core. benches/ligain_sim.py fails with the missing
       block's name when the netlist lacks a listed block, and refuses a listed parent.
     - the locked rows with cell ligain_core, test_circuit_fails_on_a_missing_block
   * - L3
     - The planned F2 (an interstage coil exchanged with the input coil) leaves S21 at
       12.81 dB at slow and 125 C, above the limit, so it can't be caught.
     - serious
     - F2 became the input and output series MIMs exchanged. Since the output match
       was added the two MIMs differ by only 1.44 times in area, and F2 moves the
       model's lowest S21 to 13.68 to 13.84 dB, still above 12 dB, so it stays in
       as a listed miss. The two drain coils exchanged is a second model fault,
       which gives 11.03 dB at slow and is caught.
     - model_s21 with faults mims_exchanged (pending) and drain_coils_exchanged;
       doc/failures/model_fault_mims.md
   * - L4
     - CI took 35 minutes on 8 cores before the extracted core, the model and the
       flow were added. The fault on the function bench alone took 10 minutes, and
       the bond wire rang against the supply decoupling at every clock edge.
     - moderate
     - F1 swaps the error amplifier's input pair and fails rail_pm in seconds. Twelve of
       the sixteen supply plates sit behind 8 ohm of poly, which damps the supply
       resonance near 1 GHz from a Q of about 30 to about 2. The search waits follow
       the measured settling. Every bench is timed again on the extracted core.
     - CI wall time and bench times in the README (bench times from the CI run of
       commit fc7cacc; 29.0 minutes on 8 cores in the CI run of commit dd5c178)
   * - L5
     - The kit's metal resistor follows the resistor corners while the coils' metal
       did not, so the replica's lift and the coils' drop parted at slow and fast.
     - moderate
     - The coils' series metal is the kit's met5 card at a width whose corner
       spread follows the 0.4 um met4 of the lift.
     - current and temperature_drift at slow and fast
   * - L6
     - The benches carried their own Touchstone reader and Rollett formula.
     - moderate
     - The benches read Touchstone files and take K with scikit-rf. The tests hold
       them to two-ports with known answers and to garbled files.
     - tests/test_bench_measure.py
   * - L7
     - An enable that starts low gives Icarus no falling edge, so the controller's
       outputs stay unknown until the first clock edge.
     - moderate
     - Fixed in the RTL. The reset flops take a copy of enable made by an
       always_comb, which runs once at time zero, so they see the edge. Without the
       fix the reset test counts 12 unknown output bits with the clock stopped.
     - logic_bench (logic_reset, with the clock running and stopped)
   * - L8
     - The kit's hd libraries have no 1.98 V, 125 C view.
     - moderate
     - The flow times slow with ss_n40C_1v60 (the slow corner's -40 C, 20 mV below
       its supply) and fast with ff_n40C_1v95, the faster of the two 1.95 V views
       for hold. ss_100C_1v60 and ff_100C_1v95 are timed after the flow too,
       because some arcs turn the other way with temperature. The 5% derate stands
       in for the last 30 mV and 25 C.
     - logic_flow (logic_setup_slack, logic_hold_slack, logic_route)
   * - L9
     - The output port was not matched: S22 of -2.1 to -4.6 dB in the band and S21
       peaking at 2.0 to 2.29 GHz.
     - moderate
     - The sizing search scores the loaded network on a grid from 2.0 to 2.9 GHz,
       holds S22 below -12 dB in the band and the gain peak at the band centre, with
       stage 2's drain coil and tank MIM as the shunt arm of the output match. A
       row of the project's own holds S22 below -10 dB.
     - trimmed (s22 of the project's own)
   * - L10
     - With iref open in test mode the whole-circuit transient took 11 minutes at tt
       and did not finish at slow and fast.
     - moderate
     - The crawl came from the bond wire ringing against the undamped supply
       decoupling. With the damped decoupling of L4 the case runs like any other
       search. The failure-mode bench bounds its stop time, loosens its tolerances
       and saves only its nodes. It runs at tt in CI (all four cases in 648 s in the
       CI run of commit fc7cacc), and at slow and fast outside CI.
     - failure_modes (rows of the project's own), doc/failure_modes.md
   * - H1
     - At the slow corner and code 31 the pass device keeps 0.37 V across it with its
       gate at 0.49 V, under the plan's 0.45 V, so it runs at the edge of saturation.
     - moderate
     - None needed at the locked corners. The rail loop keeps 57.5 dB of loop gain at
       10 kHz and 92 deg of margin there, and the rail settles within 0.08 mV of vrep
       (startup and rail_loop at slow in the CI run of commit fc7cacc). The crossing
       of slow transistors at 125 C with low R and C leaves 0.425 V on the block bench
       loop_ac, which stands in signoff/pending.
     - rail_loop, startup (rail_error_mv_code31, pass_vsd_v_code31 printed),
       doc/crossings.md
   * - D1
     - Every bench tied vss to an ideal ground. A package ground of 0.2 nH and
       0.05 ohm in series with both stages' sources, the decoupling and the
       gate-bias MIM cut S21 by 1.0 to 1.5 dB and S11 to -8.8 dB on the circuit
       of the time, and moved the gain peak below the band.
     - serious
     - Every bench and the sizing search return vss to board ground through
       0.2 nH and 0.05 ohm, with the ports, supply and reference on board ground.
       The search resized the chain to 20 and 40 fingers and retuned the matches
       with the ground in the network. The rail loop is broken against vss, so
       that the ground's drop is not read as a loop of its own
       (doc/failures/rail_loop_ground_reference.md). `make ground` sweeps the
       ground from 0 to 1 nH.
     - every row of signoff/ligain.toml; doc/ground.md
   * - D2
     - Both stages' sources returned through one met2 track of about 5 ohm, and
       stage 2's current flowed under stage 1's sources. The C-only extraction
       does not see it.
     - serious
     - Each stage has its own source strap and return to the vss pin. The core's
       script computes the metal in series with each stage's sources, in the
       shared return and on g1 from its own shapes and the kit's sheet
       resistances, and a bench prints them at each resistor corner.
     - stage1_metal, stage2_metal and shared_return (bench core_metal) in
       signoff/ligain_core.toml
   * - D3
     - The mismatch row ran at 27 C only, where the 27 C search cancels the
       mismatch by construction.
     - serious
     - current and current_mismatch hold at -40, 27 and 125 C after the 27 C
       search, and the 50-sample record runs at all three temperatures.
     - current, current_mismatch; doc/mismatch.md
   * - D4
     - The model handed to integrators set the comparator's offset, the rail's
       settling and the decision delay to zero.
     - serious
     - The model bench fits all three from block runs in its own process at the
       corner and writes them into the parameters that integrators get. The
       logic bench runs on fitted timing and must miss the code when the waits
       are cut below the rail's settling.
     - model; logic_bench
   * - D5
     - The datasheet gave iref no compliance, output resistance or accuracy,
       although the chain follows it one for one after trim.
     - serious
     - A bench trims, then steps iref by 5% from a 1 Mohm source and prints the
       chain's sensitivity and the pin's voltage. The datasheet states the
       compliance and the output resistance needed.
     - reference (iref_sensitivity)
   * - D6
     - One finger of each replica sat in an island between the stages, and the
       stages' inner edges had no dummies.
     - moderate
     - Each stage's replica fingers sit among its own fingers with dummies at
       both ends of each stage.
     - layout of ligain_core; lvs
   * - D7
     - ligain_ind has no winding capacitance, and the datasheet gave no
       self-resonance that the coils need.
     - moderate
     - `make coils` adds a winding capacitance across every coil and sweeps the
       self-resonance from none down to 4 GHz. The datasheet states the coils'
       values, Q and the self-resonance they need.
     - doc/coils.md
   * - D8
     - The d_cosim bridges took the corner's vdd while the search ran at 1.8 V.
     - moderate
     - ligain_logic and ligain take the logic's supply as a parameter, which the
       harness sets to the bench's supply.
     - trimmed, function
   * - D9
     - dac_lsb read the mean step, not the largest.
     - moderate
     - The row reads the largest of the 31 steps.
     - dac_lsb in signoff/ligain_core.toml
   * - D10
     - With enable low the supply current was 64.9 uA at fast, with no branch
       found, and the datasheet said that trim_code survives enable low.
     - moderate
     - The current is the pass device's subthreshold leakage (61 uA of it), with
       no branch left on. Two rows hold it: at most 1 uA at tt and slow, and at
       most 80 uA at every corner, which a 20 uA branch left on would fail. The
       datasheet says that enable low clears trim_code.
     - idle (idle_current, idle_leakage)
   * - B1
     - The trim's accuracy rested on blocks that were still schematics: the
       303:1 sense network and the comparator set the trip point, and the error
       amplifier holds the rail.
     - serious
     - Each analog block but the coils is drawn by its own script with the
       matching it needs, and has its own configuration with one row on the
       block alone. signoff/ligain.toml simulates every drawn block extracted;
       the run folder of trimmed at tt holds the six extracted subcircuits.
     - signoff/ligain_ea.toml, ligain_cmp.toml, ligain_sense.toml,
       ligain_decap.toml and ligain_rfnet.toml, and every row of
       signoff/ligain.toml, in the CI run of commit 86e179c
   * - B2
     - The sense bank's 6 mA crosses the metal between the bank and the
       comparison, which a capacitance-only extraction shorts. 25 mohm of it is
       0.1% of the trip point.
     - moderate
     - Kelvin taps: the buses are fed where their lift at the chain's seat equals
       the bank's mean lift, and the script computes the metal left inside the
       comparison from its shapes.
     - sense_metal in signoff/ligain_sense.toml, CI run of commit 86e179c
   * - B3
     - The first drawing of the RF network ran the d2 and g1 tracks side by
       side for 150 um. K fell from 1.79 to 0.83 at tt (rf_chain).
     - serious
     - Plates in signal order, snakes over their own plates, tracks packed in
       lanes (doc/failures/rfnet_track_coupling.md).
     - stability (k_factor) and rfnet_shunt, CI run of commit 86e179c
   * - B4
     - A block without a tap left its substrate untied, and the sign-off ties
       that node to the simulator's ground, an ideal return beside the package
       ground.
     - moderate
     - Every drawn block taps its substrate to vss; ligain_sense gained a vss
       pin for it (doc/failures/untied_substrate.md).
     - the extracted netlists of the CI run of commit 86e179c hold no untied node
   * - B5
     - Drawn, the error amplifier lost about 2 dB of gain at fast to its
       fingering (65.7 dB against 67.6 dB on the schematic).
     - moderate
     - The row ea_gain holds the gain that the gate's move from the trim point
       needs (doc/failures/ea_gain_fingering.md).
     - ea_gain in signoff/ligain_ea.toml, CI run of commit 86e179c
   * - B6
     - Extracted, the comparator decides in 91 to 110 ns through the reference
       resistor, against 78 to 94 ns on the schematic, which thins the
       search's settling wait.
     - moderate
     - The model's timing is fitted again from the extracted blocks (make
       model-params), and the logic bench runs on those sets.
     - logic_bench and trimmed, CI run of commit 86e179c
   * - B7
     - Magic's extraction adds the met4 to met3 overlap under each capm plate
       to the MIM device, so every extracted MIM reads about 4.5% above its
       drawn value.
     - minor
     - Left as the extraction gives it. Every extracted row includes it, and the
       README states it.
     - every extracted row, CI run of commit 86e179c
   * - B8
     - With every block extracted, CI took 41 minutes (commit a8a622c). The
       comparator's loads in eight short bars each doubled every search,
       and the search ran at reltol 1e-4.
     - moderate
     - Four bars a load, the search transient at reltol 1e-3 with the
       measuring decks at 1e-4, and the failure-mode cases side by side
       (doc/failures/cmp_load_segments.md).
     - CI run of commit 86e179c, 18.5 minutes
   * - E1
     - No check read current density, and the drawn core broke the kit's limits:
       stage 2's drain current left the core through 2 via2 cuts and a 0.6 um
       met2 track, stage 1's through 2 via2 cuts, and both stages' 6 mA through a
       met3 pin bar 0.4 um tall, at a 125 C part where the kit's limits are
       given for 90 C.
     - serious
     - Each block script that carries DC current rates every drawn path, layer
       and cut against the technology LEF's limit derated to 125 C by Black's
       equation (n = 2, Ea = 0.7 eV, 0.374), at each device's current at code 31
       and the fast corner (layout/dc_currents.json). The core's tracks, trunks,
       drain straps and pin bar were widened and its cuts multiplied, and the
       comparator's vss trunk widened; no device changed. A planted fault
       leaves stage 2's return plate one via2 cut.
     - current_density in the core's, the error amplifier's, the comparator's
       and the sense network's configurations, and the fault
       core_via_single_cut, CI run of commit 3cefbe0
   * - E2
     - The top level between the blocks is not drawn, so the rail route, the
       ground joins, the 6 mA path through the sense network and the routes to
       the coils have no metal.
     - serious
     - Marked for the drawing of the top level, ligain_analog.
     - not yet covered; the top level is not drawn
   * - E3
     - The sense network's Kelvin taps were a label: the comparator, the error
       amplifier, the chain and the decoupling met on one node rail, so LVS
       could not tell a tap from a force connection.
     - serious
     - The comparator's rail input (rail_cmp), the error amplifier's input
       (rail_ea) and the reference chain's top are nets of their own, each
       joined to its point on the force path through a drawn met4 or met2
       resistor under the kit's marker. The error amplifier senses the rail on
       the rail tab's outer edge, where the route to the coils leaves the block.
     - LVS of ligain_sense, sense_metal and sense_point_drop in
       signoff/ligain_sense.toml, CI run of commit 3cefbe0
   * - E4
     - The sizing search tuned the matches with 20 fF of wiring on each RF node,
       and rfnet_shunt charges it all to the RF network.
     - moderate
     - Marked for the drawing of the top level, whose routes take their share.
     - not yet covered; the top level is not drawn
   * - E5
     - The records were made with only the core extracted, and the datasheet's
       ground requirement was false: on the drawn blocks K fell to 0.86 at
       0.5 nH of ground at slow, a dip near 5 GHz. With the RF stages on a ground
       of their own the dip deepened to K = 0.38 (schematic, slow, code 31),
       because both stages return through the one inductance of vss_rf.
     - serious
     - A poly resistor of about 200 ohm and a 0.1 pF MIM from g1 to vss_rf damp
       the gate above the band at a cost of about 0.5 dB in it
       (doc/failures/ground_inductance_dip.md). The ground and crossings records
       were run again on the drawn part, and the datasheet states the ground that
       the ground record measured.
     - k_ground in signoff/ligain.toml, CI run of commit 3cefbe0; doc/ground.md and
       doc/crossings.md
   * - E6
     - The chain current was read from the drain coils' inductor branches and
       missed their parallel loss; the input MIM's bottom plate sat on g1, the
       high-impedance side; the error amplifier's sense point was not defined.
     - minor
     - The chain current is the sum of the three coils' whole currents, each
       with its loss resistor. The input MIM's bottom plate is on rfin, and g1's
       parasitic in the RF network read 2.8 fF in a run of rfnet_parasitic
       before the damper was added, against 12.4 fF. The sense point is
       defined under E3.
     - trimmed and rfnet_shunt, CI run of commit 3cefbe0
   * - E7
     - A ripple on the supply behind its bond wire reached rfout only 3.0 to
       4.7 dB down in the band, because the decoupling's current returned
       through the package ground that the gain stages share.
     - serious
     - The gain stages, their replicas and the RF returns are on a ground pin of
       their own, vss_rf, with its own 0.2 nH and 0.05 ohm in every bench. The
       core's gain row and the RF network are drawn under the kit's substrate
       marker, tapped to vss_rf, so that a level above keeps the two grounds
       apart (doc/failures/shared_ground_ripple.md).
     - supply_ripple in signoff/ligain.toml, CI run of commit 3cefbe0
   * - G1
     - The body capacitance of res_generic_po is in no view: the kit's card is a
       bare resistor and Magic does not extract resistor bodies, so 12 to 25 fF
       along the stage-1 feedback resistor were missing from the wiring budget.
     - moderate
     - rfnet_shunt adds half of each poly resistor's body, by the kit's own
       parasitic model, to each of its ends; the sizing search's network and its
       transistor check hold the same bodies. A trial with 12 and 25 fF along
       the resistor moved S21 by at most 0.03 dB, so the bodies are counted, not
       designed around.
     - rfnet_shunt in signoff/ligain_rfnet.toml (pending: 23.7 fF on d1 at tt
       since the drain shunt, signoff/pending), and the sizing check of
       `make sizing`, CI run of commit 08fe658
   * - G2
     - The sizing search described one ground and no damper while the part had
       two grounds and a 200 ohm, 0.1 pF damper on the input gate, which cost
       worst S21 (13.96 to 13.10 dB) and noise figure (3.78 to 4.34 dB).
     - serious
     - The search and its check hold the network as drawn: each ground pin with
       0.2 nH and 0.05 ohm, the stages' shared vss_rf pin, the gate filter, the
       tank capacitors on the rail, the poly bodies, the core's source metal and
       the rail fed through the sense resistance, with K at 0.5 nH and code 31's
       density among the constraints, sampled at 40 points a decade. The damper
       is gone; a MIM from stage 1's drain to vss_rf holds the dip with no
       resistor on the input gate (doc/failures/ground_inductance_dip.md). A
       test holds the cells to the pick, and the model's tests hold a shared
       ground against one a stage, in both orders.
     - s21, s11, s22, k_factor, k_ground (the project's own), nf and the
       sizing check, CI run of commit 08fe658; tests/test_sizing_netlist.py
       holds the cells to the pick, the check's figures to the limits and the
       source metal to the core's drawn returns
   * - G3
     - The crossings record ran the chain's block bench once at each crossing's
       own temperature; the whole circuit at both ends of the temperature range
       gave a spread of 4.02 dB.
     - serious
     - The crossings record also runs the trimmed bench on the whole circuit,
       every drawn block extracted, at the four crossings and -40, 27 and
       125 C, and prints the spread over all of them.
     - the crossings record (doc/crossings.md, `make crossings`)
   * - G4
     - 11 of trimmed's 44 runs repeated another exactly, because rows without
       temperatures ran apart from those with them.
     - moderate
     - The lock's s11 holds at -40, 27 and 125 C and current_untrimmed at
       27 C; the project's rows s22 and supply_drift carry temperatures too, so
       trimmed makes 33 runs.
     - the lock check and CI's time, CI run of commit 08fe658
   * - G5
     - rail_loop builds its own copy of the top level from the six blocks, which
       would simulate schematics once the top level is drawn.
     - serious
     - Marked for the drawing of the top level.
     - not yet covered; the top level is not drawn
   * - G6
     - A gain step switched at the drains cannot switch at slow.
     - serious
     - Marked for the modes.
     - not yet covered; the modes are not built
   * - G7
     - Low power by the replica's ratio runs the chain 5 to 6.5% high.
     - moderate
     - Marked for the modes.
     - not yet covered; the modes are not built
   * - G8
     - startup took the rail's final value 2.1 us after enable, so a later tail
       was invisible.
     - moderate
     - startup takes the final value from an operating point at the same code,
       solved by two routes that must agree within 0.1 mV, and fails when the
       rail is outside the band at the end of the transient.
     - rail_settle, CI run of commit 08fe658; tests/test_startup.py
   * - G9
     - The current-density rows read a committed record of a schematic
       operating point.
     - moderate
     - One density bench in signoff/ligain.toml simulates the whole circuit,
       every drawn block extracted, at code 31 in normal and test mode at the
       fast corner in its own run, and rates each block's drawn pieces from
       those currents.
     - core_, ea_, cmp_ and sense_current_density, CI run of commit 08fe658;
       fault core_via_single_cut
   * - G10
     - The RF network's substrate extracts as untied_substrate, tied to board
       ground by the simulation, while the text said it was tapped to vss_rf.
     - minor
     - The documents say what is drawn: the marker over the whole block leaves
       the wiring's substrate capacitance on an untied node (four marker trials
       in doc/failures/untied_substrate.md), and rfnet_shunt adds each RF
       node's capacitance to it to the node's figure. The top level closes the
       RF ground's substrate.
     - rfnet_shunt and LVS of ligain_rfnet, CI run of commit 08fe658
