# ligain

ligain is a 2.45 GHz DC-coupled common-source gain block for the receive chain of a wireless-sensor chip on SKY130. Its common-source stages of nfet_01v8 run with Vgs equal to Vds, so one regulated rail sets the gate and drain bias of every stage. A PMOS pass device holds the rail at the voltage of a diode-connected replica of the gain transistors, which a 5-bit current DAC on the 20 uA reference feeds, so the chain current is a fixed multiple of the DAC current. In test mode a comparator weighs the drop across a sense resistor in the chain's feed against the reference current in a matched resistor, and a SAR search finds the DAC code that gives 6.0 mA. The tester programs that code into the static trim pins.

```
 vdd ──┬──────────────┬──────────────────────────────────────┐
       │          ligain_pass ◄── pass_gate ── ligain_ea (+) ◄── rail
       │              │ pass_out                  (−) ◄── vrep ◄── replica (ligain_gm) ◄── ligain_dac ◄── iref
       │         ┌────┴──────┐                                                              ▲ code[4:0]
       │      Rsense       Rref = 303 Rsense ── ref ──┐                                        │
       │         │            └── 20 uA copy          │                          ligain_ctrl (SAR, mux)
       │         ├── rail ──────────────────────── ligain_cmp ── cmp ──────────► ▲ trim[4:0], test_en, clk
       │         ├─ L_in ─┐        ├─ L_1 ─┐              ├─ L_out ─┐
 rfin ─┴── C_in ──────── g1 ─ M1 ─ d1 = g2 ─ M2 ─ d2 ── output match ── rfout
                          └─ Rf1 ──┘     └─ Rf2 ──┘
```

## Results

The datasheet for integrators, with the pins, modes, trimming, match and curves, is doc/datasheet.md.

The figures below come from `signoff run signoff/ligain.toml` in the CI run of commit 08fe658 on a clean clone, and the CI run of commit 0f7726e gave every row the same values. Every row runs each drawn block (the core, the error amplifier, the comparator, the sense network, the decoupling and the RF network) as Magic extracts it, with its wiring capacitance, the coils as lumped models, and estimated wire loads on the routes between blocks, because the top level is not drawn. The part has two grounds, vss for the bias, trim and decoupling and vss_rf for the gain stages and the RF returns, and every bench returns each to board ground through its own package ground of 0.2 nH and 0.05 ohm, with the RF ports, the supply and the reference on board ground. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 125 C, low R and C), and a row marked with temperatures is run at each of them at every corner. The trim search runs at 1.8 V and 27 C, as a tester runs it, and the part is measured at the corner's own supply and temperature.

| Row | Limit | tt | Worst over the corners | Bench |
|---|---|---|---|---|
| S21 at 2.45 GHz after trim, -40 to 125 C | at least 12 dB | 16.42 to 18.85 dB | 15.59 dB (slow, 125 C) | trimmed |
| S21 spread over every corner and temperature | at most 4 dB | | 3.43 dB (15.59 to 19.02 dB) | trimmed |
| S11, 2.4 to 2.5 GHz, -40 to 125 C | below -7 dB | -11.81 dB | -10.76 dB (slow, 125 C) | trimmed |
| S22, 2.4 to 2.5 GHz, -40 to 125 C (the project's own row) | below -10 dB | -16.95 dB | -13.18 dB (slow, 125 C) | trimmed |
| Rollett K, 0.1 to 10 GHz, codes 0, 16 and 31, at -40 and 125 C | above 1 | 1.89 | 1.83 (fast, -40 C) | stability |
| Rollett K with 0.5 nH on each ground, codes 0, 16 and 31, at -40 and 125 C (the project's own row) | above 1 | 1.10 | 1.05 (fast, -40 C) | stability_ground |
| Rollett \|delta\| | below 1 | 0.9991 | 0.9992 (fast, 125 C) | stability |
| Chain current after trim, -40 to 125 C | 5.64 to 6.36 mA | 6.00 to 6.01 mA (code 16) | 6.00 to 6.08 mA | trimmed |
| Chain current after trim, 8 mismatch samples at -40, 27 and 125 C | 5.64 to 6.36 mA | 5.95 to 6.10 mA | | trimmed |
| Chain current error before trim, 8 mismatch samples | printed | -2.29 to +2.59% | | trimmed |
| Trimmed current, 1.8 V to the corner's supply at 27 C (the project's own row) | within 1.7% | 0% | -0.29% (slow), +0.22% (fast) | trimmed |
| Trimmed current, 27 C to -40 and 125 C at 1.8 V (the project's own row) | within 1.5% | +0.08% (125 C) | +0.66% (fast, 125 C) | trimmed |
| Rail loop phase margin, codes 0 and 31 | at least 50 deg | 85.6 deg | 81.1 deg (fast) | rail_loop |
| Rail within 1% of final after enable, codes 0 and 31 | at most 2 us | 0.32 us | 0.40 us (fast) | startup |
| Power from 1.8 V at code 31, test mode off | at most 24 mW | 15.11 mW | | power |
| Ripple at rfout, 2.4 to 2.5 GHz, relative to the supply source's, code 16 (the project's own row) | at most -20 dB | -39.6 dB | -33.8 dB (slow) | supply_ripple |
| Whole circuit, self-trimmed, gain of a -40 dBm tone | at least 12 dB | 17.60 dB (code 16) | 16.78 dB (fast) | function |
| Failure modes at tt (the project's own rows) | see doc/failure_modes.md | all met | | failure_modes |
| Supply current with enable low (the project's own rows) | at most 1 uA at tt and slow, 15 uA everywhere | 0.004 uA | 7.60 uA (fast) | idle |
| Chain current's sensitivity to iref, 5% step from a 1 Mohm source (the project's own row) | 0.9 to 1.1 | 0.990 | 0.988 (fast) | reference |
| Output 1 dB compression (stretch) | above -5 dBm | -3.40 dBm, read 6 ns into each step | | p1db |
| Noise figure at code 16, estimated from .noise (stretch) | below 6 dB | 3.24 dB | | noise |
| Model S21 against the transistors' at the trimmed code, at -10 and 85 C | within 1 dB | 0.05 dB | 0.08 dB (fast) | model |
| Model S21 after a 27 C trim, -40 to 125 C in 5 C steps | at least 12 dB | 16.33 dB (125 C) | 15.49 dB (slow, 125 C) | model |
| Trim search bench, failed checks, on the fitted sets of every corner | 0 | 0 | | logic_bench |
| Unknown outputs after reset, clock running and stopped | 0 | 0 | | logic_bench |
| Worst setup slack of ligain_ctrl at 10 MHz, slow and fast | at least 0 ns | | 56.20 ns (ss_n40C_1v60) | logic_flow |
| Worst hold slack, slow and fast | at least 0 ns | | 0.095 ns (ff_n40C_1v95) | logic_flow |
| Routing and DRC violations of the routed logic | 0 | 0 | | logic_flow |

Each drawn block runs its own configuration in the same CI run, with zero DRC errors in KLayout and Magic, an LVS match and its own rows. Every one ends SIGNOFF PASS but the RF network's, which ends SIGNOFF OPEN on its pending row rfnet_shunt. The error amplifier's open-loop gain reads 71.69 dB at tt and 65.72 dB at fast against 65.3 dB, the comparator's offset sigma 0.415 mV over 40 samples against 0.5 mV, the decoupling 108.1 pF on the rail at fast against 100 pF, and the RF network puts 23.7 fF beyond its schematic on d1 at tt (24.4 fF at slow) against 20 fF, since the MIM from d1 to vss_rf, and 7.5 and 13.2 fF on g1 and d2. In the sense network the metal left inside the comparison is -2.4 to -2.8 mohm against 25 mohm, the systematic ratio error 0.003 to 0.004% against 0.1%, the ratio's three-sigma spread over 100 samples 0.77% against 0.9%, and the metal from the error amplifier's sense point to the rail pin 2.0 to 2.6 mohm against 0.1 ohm. The core's largest DAC step is 1.67% of the code-16 current against 2%. The metal and cuts in series with each stage's sources are 0.163 ohm at the high resistor corner, against 0.3 ohm, and the stages share no return metal inside the core (0 against 0.1 ohm). Every block that carries DC current holds its worst drawn path within the kit's derated current limit: the core at 0.906 of it, the error amplifier at 0.881, the comparator at 0.916 and the sense network at 0.299.

The loop-gain phase at 10 kHz shows negative feedback at every corner. The rail loop is broken at the error amplifier's sense tap and driven against vss_rf, because the replica that sets vrep rides on vss_rf while its package ground carries the chain's current (doc/failures/rail_loop_ground_reference.md). The stretch row s21_peak (at most 16 dB) reads 19.02 dB at slow and -40 C. It gates nothing and only feeds the spread goal.

The gain stages, their replicas and the RF returns have a ground of their own, vss_rf, because with one ground a ripple on the supply reached rfout only 2 to 5 dB down in the band (doc/failures/shared_ground_ripple.md). The bench supply_ripple drives the supply source behind its bond wire: rfout now sits 33.8 to 43.4 dB below it from 2.4 to 2.5 GHz. Both stages return through vss_rf's one package inductance, and with 0.5 nH there the chain first went unstable near 4 to 6 GHz. The first cure damped the input gate with about 200 ohm and 0.1 pF, at a cost of worst S21 after trim (13.96 to 13.10 dB) and of the estimated noise figure (3.78 to 4.34 dB at tt). The chain is now sized again on the network as drawn, and a 9.6 um MIM from stage 1's drain to vss_rf, which returns part of stage 1's tank capacitance to the RF ground, holds K with 0.5 nH on each ground at code 31 and -40 C with no resistor on the input gate (doc/failures/ground_inductance_dip.md, six attempts). What the damper spent and the resize won back: worst S21 after trim went from 13.10 dB (CI run of commit 3cefbe0; 13.96 dB before the damper) to 15.59 dB (slow, 125 C, CI run of commit 08fe658), above both the floor of 13.96 dB and the aim of 15 dB, and the noise figure at tt from 4.34 dB (3.78 dB before the damper) to 3.24 dB, inside the aim of 3.5 dB. The spread of S21 after trim is 3.43 dB against the specification's 4 dB and an aim of 3 dB, which six picks have missed (doc/failures/sizing_spread_aim.md). The chain current is read as the sum of the three coils' whole currents, each with its parallel loss, and the input MIM's bottom plate sits on rfin.

Every bench has held the package ground since the CI run of commit dd74746, and both grounds since that of commit 3cefbe0. The ground record (doc/ground.md, `make ground`, commit d50aad3) sweeps the inductance of both grounds together at tt, slow and fast. K stays above 1 and S21 at least 12 dB up to 0.7 nH at tt and fast and up to 0.5 nH at slow; at 1 nH K falls to 0.25 to 0.62 while S21 stays at 12.88 dB or more.

Records too long for CI are kept in doc/ with the runs that made them: the crossings outside the locked corners (doc/crossings.md), a 50-sample mismatch run of the trimmed bench at -40, 27 and 125 C with the comparator's offset (doc/mismatch.md), the failure-mode bench at slow and fast (doc/failure_modes.md), the package ground sweep (doc/ground.md) and the coils' self-resonance sweep (doc/coils.md). The crossings (now with the whole circuit, every drawn block extracted, trimmed at 27 C and measured at -40, 27 and 125 C at each crossing), ground, datasheet and coil records were run again on the chain sized for the drawn network (commits d50aad3 and 08fe658); the failure-mode record was last run on the design with two grounds before that resize. The crossings record reads the whole circuit from 15.61 to 19.22 dB over the four crossings and three temperatures, a spread of 3.61 dB, where a held-out run of the design of commit 6450334 at the same crossings and temperatures read 4.02 dB. The mismatch record was run before the other blocks were drawn, with only the core extracted and one ground, and has not been run again. Over its 50 fixed-seed samples at tt the chain current's error before trim has a sigma of 3.23% (-7.02 to +6.63%), the codes found span 12 to 20 with none on the reject codes 0 and 31, and the comparator's offset has a sigma of 0.373 mV. Each sample is trimmed at 27 C and measured at -40, 27 and 125 C, and the trimmed current spans 5.90 to 6.11 mA over all of them. What the 27 C search leaves at the ends of the range, the drift with mismatch, is -0.93 to +1.13% (trimmed bench on commit 44d6b23, offset bench on commit 2d5214d, both recorded in doc/mismatch.md). The current budget then reads as follows.

| Source | Error | From |
|---|---|---|
| Quantisation: the trip point sits half an LSB above 6.0 mA, and the largest step is 1.67% | 0.83% | dac_lsb |
| Rsense to Rref ratio, unit mismatch, 3 sigma | 0.9% | the plan's budget, inside the measured spread |
| 20 uA copy for the reference branch, 3 sigma | 1.2% | the plan's budget, inside the measured spread |
| Comparator offset, 3 x 0.373 mV on the 150 mV drop | 0.75% | mismatch record |
| Drift from the 27 C trim to -40 and 125 C, with mismatch, worst of 50 samples | 1.13% | mismatch record |
| Total, quantisation and drift added, the random parts in RSS | 3.6% | against 6% |

What is still unmet, and every part not built yet, stands in signoff/pending.

## Bench run times

The CI run of commit 0f7726e, on a clean clone with an empty HOME and nothing else running on 8 cores, took 20.8 minutes by `/usr/bin/time -v` (1246 s by .ci/run's clock; spec section 987 s, faults 214 s) and 122.3 CPU-minutes (119.1 minutes of user and 3.2 of system time), and gave every row of ligain.toml and of the blocks' configurations the same values as the run of commit 08fe658 that the tables quote. That earlier run took 18.0 minutes by the shell's `time` and 106.3 CPU-minutes (103.1 user, 3.2 system); the changes between the two are tests, the density bench's reading of its netlist and documents. The CI run of commit 6450334 had taken 100 CPU-minutes in the review of the two grounds; the resize, the density bench's two operating points and the sizing's second sweep at code 31 add 6 to 22 CPU-minutes over it on these two runs. The sizing script, which now samples K at 40 points a decade and sweeps a second density, took 395 and 461 s beside signoff in them. Each bench was timed in the run of commit 08fe658 from each run folder's command file to its log, while signoff ran eight processes at a time and the blocks' configurations ran beside it. The critical path is the 33 runs of trimmed, after which signoff starts p1db and function. A run of trimmed holds seven ngspice processes (the untrimmed point, the search, the trimmed point, the S-parameters and three points for the drift rows), because Icarus runs once in an ngspice process, and the mismatch row runs its 8 samples at -40, 27 and 125 C, which makes trimmed the largest item.

| Bench | Runs in CI | Time a run |
|---|---|---|
| trimmed | 3 corners x 3 temperatures, and 8 mismatch samples at tt x 3 temperatures | 75 to 164 s |
| p1db | tt | 376 s |
| function | 3 corners | 263 to 286 s |
| failure_modes | tt (three cases side by side) | 147 s |
| logic_flow | once (OpenROAD on 2 cores) | 80 s |
| model | 3 corners, and the faults mims_exchanged and drain_coils_exchanged at 3 corners each | 48 to 59 s |
| startup | 3 corners | 47 to 51 s |
| power | tt | 19 s |
| reference | 3 corners | 15 to 20 s |
| idle | 3 corners | 12 to 17 s |
| stability | 3 corners x 2 temperatures | 9 to 11 s |
| stability_ground | 3 corners x 2 temperatures | 8 to 12 s |
| rail_loop | 3 corners, and the fault ea_inputs_swapped | 6 to 12 s |
| density | fast, and the fault core_via_single_cut | 7 s |
| supply_ripple | 3 corners | 5 to 6 s |
| logic_bench | once, and the fault search_keeps_bit | 4 s |
| noise | tt | 4 s |

The extracted core holds 390 transistors against 162 in the schematic (CI run of commit 08fe658), because every finger is a device of its own, and a whole-circuit time step costs about three times the schematic's. The start wait of the search was cut from 24 to 12 clocks to pay for it. With every block extracted, the comparator's loads first came in eight short bars each, whose joins doubled the time of every search, and CI took 41 minutes (doc/failures/cmp_load_segments.md). The loads now take four bars each, the search transient of trimmed runs at ngspice's default reltol of 1e-3 (its result is a code, and the decks that measure the trimmed part keep 1e-4), and the three cases of failure_modes run side by side.

## Design

| Block | Contents | Drawn, checked and extracted |
|---|---|---|
| ligain_gm | Two common-source stages of nfet_01v8 with 2 um fingers at L = 0.15 um (30 fingers each) and a diode-connected replica of a tenth of each stage (3 fingers each) at the same 50 uA/um. Each replica is fed from vrep through the kit's met4 resistor (w 0.4 um, 271 and 785 um), which lifts it by its own stage's gate drop across the coils' metal (10.6 and 27.2 mV at tt and 27 C). | in ligain_core (layout/ligain_core.py, signoff/ligain_core.toml) |
| ligain_rf | The RF chain's network (ligain_rfnet) with the three coils around it: 7.15 nH at the input, 8.7 nH and 5.0 nH on the drains | parent only; the coils stay lumped models |
| ligain_rfnet | Input series MIM (18.4 um) with its bottom plate on rfin, drain MIMs to the rail (8.1 and 6.0 um), a 9.6 um MIM from stage 1's drain to vss_rf that holds K with 0.5 nH on the grounds, the gate-bias filter of poly and a 70.6 um MIM to vss_rf, shunt feedback of poly on both stages (light on stage 1, strong on stage 2), and the 22.7 um output series MIM of the output match. No resistor loads the input gate but the feedback | yes (layout/ligain_rfnet.py, signoff/ligain_rfnet.toml) |
| ligain_ind | Coil model with 1 ohm per nH of metal in series, written as the kit's met5 resistor (w 1.6 um), so that it follows the resistor corners and temperature coefficients of the met4 lift, and a parallel loss for a Q of 10 at 2.45 GHz | no, a lumped model as the specification has it |
| ligain_dac | iref mirror with wide-swing cascodes, 44 fixed and 31 switched PMOS units of 10 uA (w 6 um, l 1.5 um) into the replicas, 441, 601 and 750 uA at codes 0, 16 and 31 (an LSB of 1.66%, block bench loop_dac at tt), and the 20 uA copy for the comparator's reference branch | in ligain_core |
| ligain_ea | Two-stage Miller amplifier with an lvt input pair, the rail on the non-inverting input, and a 5.0 pF Miller MIM | yes (layout/ligain_ea.py, signoff/ligain_ea.toml) |
| ligain_pass | 1200 um of pfet_01v8 at L = 0.17 um, twelve cells of 10 fingers. The channel is longer than the minimum because at 0.15 um the device alone leaks 61 uA at ff and 125 C with enable low | in ligain_core |
| ligain_sense | 101 parallel units (25 ohm) and 3 series units (7575 ohm) of one res_generic_po unit, a ratio of exactly 303, the comparator's, the error amplifier's and the reference chain's sense taps as nets of their own through drawn metal resistors, and a vss pin that only taps the substrate | yes (layout/ligain_sense.py, signoff/ligain_sense.toml) |
| ligain_cmp | lvt preamplifier with poly loads, a second stage and a kit inverter, held low while off, and a weak keeper of under 1 uA that holds it low while it has no bias, so that a missing reference ends the search on code 31 | yes (layout/ligain_cmp.py, signoff/ligain_cmp.toml) |
| ligain_decap | 103 pF of MIM on the rail at the low cap corner, and 16 plates on vdd, twelve of them behind 8 ohm of poly that damps the bond wire's resonance near 1 GHz | yes (layout/ligain_decap.py, signoff/ligain_decap.toml) |
| ligain_logic | rtl/ligain_ctrl.sv in d_cosim (Icarus), kit buffers on every pin, and the code mux repeated in kit cells so that an operating point sees the trim pins | ligain_ctrl is placed and routed by the OpenROAD flow (logic_flow); the pin buffers are kit cells |

The sizing script in sizing/ fits a unilateral model of nfet_01v8 from ngspice two-port runs over finger count, screens candidates by their maximum achievable gain less the matching networks' loss, searches the loaded network on a grid from 2.0 to 2.9 GHz (S21, S11, S22 and the gain peak) at the nine corner and temperature points and at the two crossings of passives against transistors (ss with low R and C at 125 C, ff with high R and C at -40 C), sizes each replica's met4 lift, and checks the pick in transistors at the same eleven points. Its network is the part as drawn: vss and vss_rf each through their own 0.2 nH and 0.05 ohm, both stages' sources on the one vss_rf pin through the core's drawn source metal (0.091 ohm each), the gate filter, the tank MIMs returned to the rail, the MIM from d1 to vss_rf, each poly resistor's body by the kit's coefficient, 20 fF of wiring on each RF node, and the rail fed at RF only through the sense network's 25 ohm into pass_out's capacitance, as the pass device holds it at DC only. K with 0.5 nH on each ground, taken from a second two-port sweep at code 31's density (62.4 uA/um), is among its constraints, and K is sampled at 40 points a decade, as the stability benches do. `make sizing` writes the pick to build/sizing/pick.txt, and a test holds cells/ligain_gm.spice, cells/ligain_rf.spice and cells/ligain_rfnet.spice to it. The pick's check (`make sizing`, commit d50aad3) reads S21 of 15.79 to 19.24 dB over the eleven points, a spread of 3.45 dB, S11 at most -10.08 dB, S22 at most -14.13 dB, K at least 1.92, K with 0.5 nH at code 31 at least 1.22, and a noise figure of 3.23 dB at tt. The aim of a 3 dB spread is missed in every pick so far (doc/failures/sizing_spread_aim.md).

The search waits 12 clocks after test_en rises and 8 clocks a bit at 10 MHz. The comparator is read through a two-flop synchroniser, so the rail and chain current get 6 clocks (600 ns) to settle after each step. On the extracted blocks the block bench loop_step measured the MSB step settling to 0.1 mV in 0.12 to 0.24 us over the three corners, and start-up within 1% in 0.36 us at most, and the comparator decides in 91 to 110 ns through the reference resistor (cmp_speed), so twice the slowest settling with the slowest decision added comes to 0.60 us, just inside the 600 ns wait (runs of commit 86e179c at tt, slow and fast). A search takes 5.45 us from test_en to done.

The real-number model, rtl/ligain_model.sv, follows the circuit's equations at 2.45 GHz. The chain current is the DAC's units (a fixed count plus the code) times the chain current a unit sets through the replica, with a drift in temperature and supply. Each stage takes its share of that current, and its gm follows a power law in current and in absolute temperature. The stage gain is gm less the feedback conductance, over the load and feedback conductances, and stage 1's load includes stage 2's Miller-multiplied feedback. A match term in dB completes S21. The comparator trips where the chain current passes the trip point, after the rail's first-order settling and a decision delay. The model bench (benches/model.py) fits every parameter at its corner from two ngspice processes of block runs. The first holds the bias loop and chain with the package ground, with the code on pins at codes 0, 7, 24 and 31 and at -40, 27 and 125 C, the sense network in test mode at 27 C and 1.8 V, the gain device alone over current and temperature, the feedback resistors alone, and the rail's MSB step in test mode. The second holds the comparator alone, for its offset and its decisions on 1 mV of overdrive. The settling time constant is the one whose first-order step reaches 0.07% of the chain current when the transistors do, so the model trims on the circuit's own timing. The bench then trims the model with ligain_ctrl in Icarus at 27 C and 1.8 V, sweeps the trimmed part from -40 to 125 C, and compares the model with the whole circuit on transistors at the trimmed code at -10 and 85 C, which the fit did not use. `make model-params` renews the committed parameter sets rtl/ligain_model_tt.params, rtl/ligain_model_slow.params and rtl/ligain_model_fast.params, whose title lines name the run that made them (the working tree of 2026-12-23 on commit ecd1189, the drain-shunt pick committed as d50aad3, on every drawn block extracted: settling time constants of 33 to 46 ns, decision delays of 105 to 109 ns and comparator offsets of 0.0043 to 0.0053 mA of chain current).

The trim logic has a self-checking Icarus testbench (benches/logic/) around ligain_ctrl and the model. It sweeps parts whose ideal code walks from 1 to 30, sticks the comparator high and low, drops test_en at each bit and in the start wait, drops enable during a search, and checks the trim pins in normal mode. It runs on each of the three fitted parameter sets, so the comparator's offset and delay and the rail's settling are those of the circuit. A copy of the controller with SETTLE_CYCLES of 3, set in a testbench of its own, must then miss codes on each set, which shows that the bench can see a search that outruns the rail. A second testbench holds enable low from time zero and counts unknown outputs with the clock running and stopped. The reset flops take a copy of enable from an always_comb, which runs once at time zero, so an enable that starts low resets them in simulation too. ligain_ctrl goes through OpenROAD-flow-scripts on sky130hd by flow/run.py (`make flow`), with a 10 MHz clock and a 5% derate, and is timed at ss_n40C_1v60 and ff_n40C_1v95 in the flow and at ss_100C_1v60 and ff_100C_1v95 after it. The kit has no 1.98 V or 125 C view, so the derate stands in for the last 30 mV and 25 C. The routed block holds 161 cells in 1699 um2. The flow's own LVS step is not run, because it fails as installed on sky130hd.

### Layout

Every analog block but the coils is drawn, each by a short klayout.db script under layout/ that reads its devices, sizes and nets from its cell and stops if a drawn size differs from the schematic. The scripts share the device primitives in layout/devices.py (MOS islands, taps, poly and met4 resistors, MIM plates, the stacking of rows between routing channels). `make layout` draws every block into build/layout/, and `make layout-png` also draws each block's picture into doc/. Each block has an analog configuration of its own in signoff/ (the three corners, DRC in KLayout and Magic, LVS against its cell, capacitance-only extraction and one row of the project's own on the block alone), and signoff/ligain.toml simulates every drawn block as Magic extracts it, with its wiring capacitance. Each block taps its substrate, so no extracted capacitance returns to an untied node (doc/failures/untied_substrate.md). The core's gain row and the whole RF network are tapped to vss_rf and drawn under the kit's substrate marker (81/53), and every other substrate is tapped to vss, so that an extraction of the top level will keep the two grounds apart. The top level is not drawn: the routes between the blocks keep their estimated loads in cells/ligain.spice (200 fF on the rail, 100 fF on pass_out, 30 fF on the pass gate, and 20 fF each on vrep and ref).

| Block | Size | Matching and routes | Its own rows (CI run of commit 08fe658) |
|---|---|---|---|
| ligain_core | 69.7 x 227.7 um | see below | dac_lsb, stage1_metal, stage2_metal, shared_return; 1.67%, 0.163 ohm, 0.163 ohm and 0 ohm |
| ligain_ea | 148.4 x 50.9 um | Input pair in common-centroid ABBA of 5 um fingers with dummies tied to the tail, mirror interdigitated with dummies, the nbias units side by side, the Miller MIM and nulling resistor beside o1 and out | ea_gain: open-loop gain across the pass gate's window, at least 65.3 dB; 71.69 dB at tt, 65.72 dB at fast |
| ligain_cmp | 171.1 x 268.9 um | Input pair of 24 fingers a device in ABBA drain pairs with end dummies, each poly load four 200 um bars in ABBA across a bank closed by dummy bars, second stage and mirrors common-centroid with dummies, the kit's inv_1 placed from the kit's GDS | cmp_offset_sigma: offset sigma over 40 samples at tt, at most 0.5 mV; 0.415 mV |
| ligain_sense | 490.0 x 242.4 um | One row of 104 vertical bars, the three chain units at centre offsets -3, +1 and +2 so that both centroids fall on the centre seat, dummies at both ends, buses of stacked m2 to m4 fed where their lift at the chain's seat equals the bank's mean lift, and the Kelvin taps as drawn metal resistors (below) | sense_metal: metal inside the comparison, within 25 mohm; sense_ratio: systematic ratio error within 0.1%; sense_ratio_mismatch: 3 sigma over 100 samples at most 0.9%; sense_point_drop: metal from the error amplifier's sense point to the rail pin, at most 0.1 ohm; -2.4 to -2.8 mohm, 0.003 to 0.004%, 0.77% and 2.0 to 2.6 mohm |
| ligain_decap | 280.3 x 311.4 um | Plates of 30 um in one grid on a shared met3 bottom plate (vss), one met4 sheet a top net, the damping poly beside the supply's plates | rail_decap: rail capacitance at 1 MHz, at least 100 pF; 108.1 pF at fast |
| ligain_rfnet | 160.0 x 97.7 um | Plates in signal order with their tops aligned, the drain shunt's beside stage 1's tank MIM, each snake resistor over the plates of its two nets, one short m2 track a net packed into lanes so that nets run side by side as little as possible (doc/failures/rfnet_track_coupling.md) | rfnet_shunt: capacitance to vss_rf on g1, d1 and d2 beyond the schematic, at most the 20 fF a node that the sizing tuned with; 23.7 fF on d1 at tt, g1 7.5 fF and d2 13.2 fF (pending, below) |

The core's, the error amplifier's, the comparator's and the sense network's scripts write every drawn piece that carries DC current beside the GDS, with the devices whose currents it carries and each one's share, and a count of the drawn transistor fingers. The bench density in signoff/ligain.toml rates the pieces of all four blocks. It solves one operating point of the whole circuit at code 31 in normal mode and one in test mode, at the fast corner, with every drawn block extracted as in the other rows of ligain.toml, takes the larger of the two modes for each device, and rates each piece at the result. It fails unless each block's extraction counts the same fingers as its record. The limits are the technology LEF's at 90 C derated to 125 C by Black's equation (n = 2, Ea = 0.7 eV, a factor of 0.374). Li and licon have no limit in the LEF, so they are not rated. The rows core_current_density, ea_current_density, cmp_current_density and sense_current_density of ligain.toml hold each block's worst piece at 1 or less, at the fast corner only. They live in ligain.toml and not in the blocks' own configurations, because the whole circuit also holds the coils and the logic, which have no layout, and an analog configuration fails a row whose bench holds such a cell. doc/datasheet.md gives the worst pieces. The comparator's vss trunk is 0.8 um wide because one via2 cut could not take the nmos row's 0.24 mA (doc/failures/cmp_vss_joint_density.md).

The core is drawn by layout/ligain_core.py. Each gain stage is one island in which its replica's finger pairs are spread among its own pairs at the same orientation, with a dummy finger at both ends of each stage. The source regions take two columns of contacts. The gain stages and their replicas have a ground of their own, vss_rf. Each stage's sources rise through its own met2 plate into its own met3 plate, which runs straight down to the vss_rf pin, a met3 bar 4 um tall along the core's bottom edge, so the two stages meet only in the pin, and the top level must join the RF stages' package ground along that bar. The gain row's two tap strips are tied to vss_rf and drawn under the kit's substrate marker (GDS 81/53), so that the extraction keeps that substrate region apart from the rest of the core (doc/failures/layout_rf_ground_substrate.md). The DAC, the mirrors and the logic stay on vss, whose pin is its trunk at the core's left edge. The extraction is capacitance only, so the script computes the metal and cuts in series with each stage's sources, in their shared return and on the g1 route from its own shapes and the kit's resistor cards at each resistor corner, and the bench core_metal prints them. The met4 lifts are meanders under the met4 resistor marker, each end joined to its trunk through four via3 cuts. The pass device is twelve islands of 10 fingers of 10 um. The DAC's units sit in a common-centroid array of four rows with dummies, beside their cascodes, switches and the NMOS mirror.

In the core the widest are the pass row's vdd track (8 um of met2, 7.5 mA at its joint to the trunk), the pass_out track (4.4 um), the d1 and d2 tracks above the gain row (4.4 um each) and the vdd and pass_out trunks (4 um of met3), and the gain drains' m1 straps are 0.32 um wide (doc/failures/density_gain_drains.md). The core's own pieces add the stages' returns (source straps, via1 cuts, both plates, their via2 cuts and the vss_rf pin bar, which is rated for both stages' current) and the met4 lifts with their via3 pads.

The sense network's Kelvin connections are nets of their own. Each reaches its point on the force path through a short metal resistor drawn under the kit's marker, so the schematic says where each input senses and LVS holds it:

| Port | Role | Pin | Tap |
|---|---|---|---|
| pass_out | force, from the pass device | m4 top tab at (113.9, 220.0) um | |
| rail | force, to the coils and the decoupling | m4 bottom tab, outer edge at (113.9, -15.4) um | |
| rail_cmp | the comparator's rail-side input | m4 pad at (231.5, -13.9) um | rtap_cmp, met4 1 x 2 um, from the rail bus at the chain's seat |
| rail_ea | the error amplifier's non-inverting input | m4 pad at (113.9, -18.9) um | rtap_ea, met4 1 x 2 um, from the rail tab's outer edge beside the rail pin |
| ref | the reference chain's bottom, to the comparator and the 20 uA copy | m3 pad at (254.0, 3.1) um | |
| vss | substrate tap only | m3 strip at (245.0, -17.4) um | |

The reference chain's top (pass_ref, inside the block) meets the pass_out bus at the chain's own seat through rtap_ref (met2, 0.5 x 1.1 um). Coordinates are from the first bar's left edge and the bodies' lower end. The error amplifier therefore senses the rail where the route to the coils leaves the block, and the sense-point row holds the tab's metal between its tap and the rail pin. The layout script computes the metal inside the comparison, the sense point's metal and each DC path's current density from its own shapes, and the bench sense_metal reads the metal at each resistor corner, because the extraction shorts the plain metal.

Magic's extraction in the kit's tech file adds the met4 to met3 overlap capacitance under every MIM plate (0.084 fF/um2) to the MIM device itself, although the capm plate between them shields it. Every extracted MIM therefore reads about 4.5% above its drawn value (5.2 pF beside the rail's 64 plates, as measured on the earlier 41.2 um output MIM: 149 fF), which detunes the matches slightly in every extracted row. The figures above include it.

![ligain_core](doc/ligain_core.png) ![ligain_ea](doc/ligain_ea.png) ![ligain_cmp](doc/ligain_cmp.png)

![ligain_sense](doc/ligain_sense.png)

![ligain_decap](doc/ligain_decap.png) ![ligain_rfnet](doc/ligain_rfnet.png)

Design failures met on the way, with their causes and fixes, are in doc/failures/. The design review table, with the cases of both reviews of the plan, of the review of the landed circuit, and the runs that cover them, is doc/design_review.rst.

## Planted faults

A fault whose patch changes a drawn block's cell or script rebuilds the layouts (`make layout`) before it runs, so the extraction that the row simulates carries it.

| Fault | Patch | Must fail | Caught |
|---|---|---|---|
| F1: the error amplifier's input pair with its gates exchanged, drawn again from the patched cell | tests/faults/ea_inputs_swapped.patch | rail_pm | yes, in the CI run of commit 08fe658: the rail latches and the margin counts as 0 deg at every corner |
| F2: the input and output series MIMs exchanged, drawn again from the patched cell | tests/faults/mims_exchanged.patch | model_s21 | no, in the CI run of commit 08fe658: since the resize on the drawn network the MIMs are 18.4 and 22.7 um squares, and the model's lowest S21 falls only to 14.83 dB at slow (15.39 dB at tt, 15.55 dB at fast) against 12 dB. This miss stands in signoff/pending, and doc/failures/model_fault_mims.md gives its cause and the slips tried |
| F3: one contact left out of the stage-1 replica's gate strap | tests/faults/replica_gate_contact.patch | lvs of ligain_core | yes, in the CI run of commit 08fe658 |
| Stage 2's plate joined to its met3 plate through a single via2 cut | tests/faults/core_via_single_cut.patch | core_current_density of ligain | yes, in the CI run of commit 08fe658: 21.99 of the derated limit |
| F4: the search keeps bit 0 after the comparator rejects it | tests/faults/search_keeps_bit.patch | logic_bench | yes, in the CI run of commit 08fe658: 57 failed checks, 19 on each corner's parameter set |
| F5: the first unit of the sense bank left open (its top pad and via1 cuts left out) | tests/faults/sense_unit_open.patch | sense_ratio of ligain_sense | yes, in the CI run of commit 08fe658: sense_ratio reads -0.99% at every corner, one unit in 101 missing |
| The two drain coils exchanged | tests/faults/drain_coils_exchanged.patch | model_s21 | no, in the CI run of commit 08fe658: the coils are 8.7 and 5.0 nH, and the model's lowest S21 falls only to 13.12 dB at slow. This miss stands in signoff/pending |

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked by the input series capacitor |
| rfout | output | 50 ohm RF output through the lumped output match, DC-blocked |
| vdd, vss | supply | 1.62 to 1.98 V, and the ground of the bias, trim and decoupling |
| vss_rf | supply | Ground of the gain stages, their replicas and the RF returns, joined to vss only on the board |
| iref | input | 20 uA reference current, sunk into vss at 1.14 to 1.35 V; it keeps flowing while enable is low |
| clk | input | Test clock, 10 MHz, used only in test mode |
| enable | input | High turns the rail and the chain on; low holds the logic in reset |
| trim[4:0] | input | Static trim code, used when test_en is low |
| test_en | input | A rising edge starts the trim search, and high drives the DAC from it |
| trim_code[4:0] | output | Code found by the last search, held while enable stays high; enable low clears it to 0 |
| done | output | High once the search has finished, until test_en or enable falls |

## Trimming a part

Raise enable, then test_en, with the clock running. About 5.5 us after test_en rises, done rises and trim_code holds the code whose chain current lies nearest below the 6.06 mA trip point. Program that code into trim[4:0] and drop test_en. Codes 0 and 31 mean that the part's bias lies outside the trim range, or that the reference current is missing, and such a part must be rejected. Dropping test_en during a search aborts it and clears done. Dropping enable resets the logic and clears trim_code, so read the code before you drop enable. The clock is needed only in test mode and can stop once the code is programmed.

## Tools and set-up

You need ngspice (45 or newer, with XSPICE and d_cosim), Icarus Verilog, Magic, netgen, KLayout, OpenROAD, Yosys and OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with venv, $PYTHON_EXE with the klayout module, the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. .ci/run installs the Debian packages of the tools that are missing. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the pending list in signoff/pending.

| Command | Does |
|---|---|
| `make` | Builds the logic, the sizing pick and the layouts, then runs the whole-circuit function bench at tt and prints the trim code and the gain |
| `make test` | Runs the project's tests |
| `make check` | Runs the project's tests and then `signoff run signoff/ligain.toml` |
| `make sizing` | Runs the maximum-achievable-gain sizing script into build/sizing/pick.txt |
| `make layout` | Draws every analog block but the coils into build/layout/ |
| `make layout-png` | Also draws each block's picture into doc/ |
| `make touchstone` | Trims the part at each corner and writes Touchstone files from 0.5 to 5 GHz into build/touchstone/ |
| `make datasheet-plots` | Renews the datasheet's figures (doc/datasheet_figures.md) and plots (doc/plots/) |
| `make flow` | Runs ligain_ctrl through the OpenROAD flow into build/flow/ and prints its slack and violations |
| `make crossings`, `make mismatch`, `make failure-modes`, `make ground`, `make coils` | Renew the records in doc/ that are too long for CI |
| `make dc-currents` | Renews layout/dc_currents.json from an operating point of the schematic at the fast corner, code 31, in normal and test mode. Only the sense network's script reads it, for the rail current of the sense point's printed drop; run `make layout` after it |
| `make model-params` | Renews the model's fitted parameter sets in rtl/ from the model bench at tt, slow and fast |

CI (.ci/run) installs what is missing, builds everything from source, runs `make test`, runs `signoff run` on every configuration in signoff/ (ligain.toml, and one for each drawn block: ligain_core, ligain_ea, ligain_cmp, ligain_sense, ligain_decap and ligain_rfnet), and prints signoff/pending. The sizing script, the tests and the blocks' configurations run beside ligain.toml, and their output follows its own.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block, and the top level cells/ligain.spice |
| rtl/ | ligain_ctrl.sv, the trim search and code mux, and ligain_model.sv, the real-number model |
| flow/ | The OpenROAD flow script and configuration of ligain_ctrl |
| benches/ | ngspice decks and command benches of the locked rows; benches/blocks/ holds block benches, benches/logic/ the Icarus testbenches and benches/model/ the model's trim and sweep |
| sizing/ | The maximum-achievable-gain sizing script |
| layout/ | One klayout.db script a drawn block, their shared device primitives (devices.py), the metal and current-density computation (metal.py), the pictures' script (plot.py), and dc_currents.json, each drawn device's DC current at code 31 and the fast corner, generated by `make dc-currents` (records/dc_currents.py), which only the sense network's script reads, for the sense point's printed drop |
| records/ | Scripts and configurations of the records too long for CI |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | Tests of the sizing script, the bench measurements and the logic; planted faults in tests/faults/ |
| doc/ | The datasheet, the design review table, the records, the plots, the layout picture and notes on design failures |
