# ligain datasheet

ligain is a 2.45 GHz gain block for the receive chain of a wireless-sensor chip on SKY130. Two common-source stages of nfet_01v8 with poly shunt feedback run from one regulated rail, which a replica of the gain transistors and a 5-bit current DAC on a 20 uA reference set. In test mode a comparator and a SAR search on a 10 MHz clock find the trim code that sets the chain to 6.0 mA. You program that code into the static trim pins, and the part then holds at least 12 dB of S21 from -40 to 125 C.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked by the input series MIM |
| rfout | output | 50 ohm RF output through the lumped output match, DC-blocked |
| vdd, vss | supply | 1.62 to 1.98 V, and the ground of the bias, trim and decoupling |
| vss_rf | supply | Ground of the gain stages and the RF returns; join it to vss only on the board, each through its own downbonds |
| iref | input | 20 uA reference current, sunk into vss at 1.14 to 1.35 V; it keeps flowing while enable is low |
| clk | input | Test clock, 10 MHz, needed only in test mode |
| enable | input | High turns the rail and the chain on; low holds the logic in reset |
| trim[4:0] | input | Static trim code, used when test_en is low |
| test_en | input | A rising edge starts the trim search, and high drives the DAC from it |
| trim_code[4:0] | output | Code found by the last search, held while enable stays high; enable low clears it to 0 |
| done | output | High once the search has finished, until test_en or enable falls |

The digital pins are CMOS levels of vdd. The inductors of the matches and loads are lumped coils outside the drawn core, at most 10 nH each with a Q of 10 at 2.45 GHz.

## Modes

| enable | test_en | Mode | DAC code | Comparator |
|---|---|---|---|---|
| 0 | x | Off | none, the rail and DAC are off | off |
| 1 | 0 | Normal | trim[4:0] | off |
| 1 | 1 | Test | the search's trial code, then its result | on |

In normal mode the clock can be stopped. The logic's outputs are defined from the moment enable is low, with the clock running or stopped.

## Trimming

Trim every part once, at 27 C and 1.8 V:

1. Apply vdd, iref and the clock, and raise enable.
2. Raise test_en. The search waits 12 clocks for the rail, then decides one bit every 8 clocks from the MSB.
3. Wait for done, about 5.5 us after test_en rises, and read trim_code.
4. Reject the part if trim_code is 0 or 31. These codes mean that the part's bias lies outside the trim range, or that iref is missing.
5. Program trim_code into trim[4:0] and drop test_en.

The search returns the code whose chain current lies nearest below the trip point of 6.06 mA, half an LSB above 6.0 mA. Dropping test_en during a search aborts it, clears done and returns the DAC to the trim pins, while trim_code keeps the last completed result. When enable falls, the logic resets at once, without the clock. done falls and trim_code returns to 00000, and both stay there until a search started after enable rises again has finished, so read trim_code before you drop enable.

## Performance

Every figure below names its run and its source. "Extracted" means the whole circuit with every drawn block (the core, the error amplifier, the comparator, the sense network, the decoupling and the RF network) as Magic extracts it, with its wiring capacitance, the coils as lumped models, and estimated wire loads on the routes between blocks. "Model" means the real-number model fitted at that corner. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 125 C, low R and C). The part is trimmed at 27 C and 1.8 V and measured at the corner's supply and temperature, and the rows with temperatures are run at -40, 27 and 125 C at every corner. Every bench returns vss and vss_rf to board ground, each through its own package ground of 0.2 nH and 0.05 ohm (see Package ground). The CI run is that of commit 08fe658, and the datasheet record is that of the working tree on commit d50aad3 (doc/datasheet_figures.md). The records that name commit 44d6b23 or 2d5214d (mismatch, and the reference bench at -40 and 125 C) were run before the other blocks were drawn, with only the core extracted and one ground, and have not been run again.

| Parameter | Condition | tt | Worst over the corners | Limit | Source | Run |
|---|---|---|---|---|---|---|
| S21 at 2.45 GHz | after trim, -40 to 125 C | 16.42 to 18.85 dB | 15.59 dB (slow, 125 C) | at least 12 dB | extracted | CI |
| S21 spread | every corner and temperature | | 3.43 dB (15.59 to 19.02 dB) | at most 4 dB | extracted | CI |
| S21 after trim | -40 to 125 C in 5 C steps | 16.33 dB (125 C) | 15.49 dB (slow, 125 C) | at least 12 dB | model | CI |
| Model against transistors | S21 at the trimmed code, -10 and 85 C | 0.05 dB | 0.08 dB (fast) | within 1 dB | model and extracted | CI |
| S11 | 2.4 to 2.5 GHz, -40 to 125 C | -11.81 dB | -10.76 dB (slow, 125 C) | below -7 dB | extracted | CI |
| S22 | 2.4 to 2.5 GHz, -40 to 125 C | -16.95 dB | -13.18 dB (slow, 125 C) | below -10 dB (own limit) | extracted | CI |
| Rollett K | 0.1 to 10 GHz, codes 0, 16, 31, -40 and 125 C | 1.89 | 1.83 (fast, -40 C) | above 1 | extracted | CI |
| Rollett K, 0.5 nH on each ground | same | 1.10 | 1.05 (fast, -40 C) | above 1 (own limit) | extracted | CI |
| Rollett \|delta\| | same | 0.9991 | 0.9992 (fast, 125 C) | below 1 | extracted | CI |
| Chain current after trim | -40 to 125 C | 6.00 to 6.01 mA (code 16) | 6.00 to 6.08 mA | 5.64 to 6.36 mA | extracted | CI |
| Chain current after trim | 8 mismatch samples at tt, -40, 27 and 125 C | 5.95 to 6.10 mA | | 5.64 to 6.36 mA | extracted | CI |
| Chain current, supply drift | 1.8 V to the corner's supply, 27 C | 0% | -0.29% (slow) | within 1.7% (own limit) | extracted | CI |
| Chain current, temperature drift | 27 C to -40 and 125 C, 1.8 V | | +0.66% (fast, 125 C) | within 1.5% (own limit) | extracted | CI |
| Chain current | codes 0 and 31 | 4.41 and 7.49 mA | 4.42 and 7.51 mA (slow), 4.47 and 7.59 mA (fast) | | extracted | datasheet record |
| Chain current's sensitivity to iref | after trim, 5% step | 0.990 | 0.988 (fast) | 0.9 to 1.1 (own limit) | extracted | CI |
| Rail loop phase margin | codes 0 and 31 | 85.6 deg | 81.1 deg (fast) | at least 50 deg | extracted | CI |
| Rail settling to 1% after enable | codes 0 and 31 | 0.32 us | 0.40 us (fast) | at most 2 us | extracted | CI |
| Power | 1.8 V, 27 C, code 31, test mode off | 15.11 mW | | at most 24 mW | extracted | CI |
| Supply ripple at rfout | 2.4 to 2.5 GHz, code 16, relative to the supply source | -39.6 dB | -33.8 dB (slow) | at most -20 dB (own limit) | extracted | CI |
| Self-trimmed gain of a -40 dBm tone | whole circuit with the logic | 17.60 dB | 16.78 dB (fast) | at least 12 dB | extracted | CI |
| Output 1 dB compression | read 6 ns into each power step | -3.40 dBm | | above -5 dBm (stretch) | extracted | CI |
| Noise figure | code 16, estimated from .noise | 3.24 dB | | below 6 dB (stretch) | extracted | CI |
| Supply current, enable low | transient, clock stopped | 0.004 uA | 7.60 uA (fast) | 1 uA at tt and slow, 15 uA everywhere (own limits) | extracted | CI |
| Search time | test_en to done, 10 MHz | 5.45 us | | | extracted | CI |
| Logic setup slack | 10 MHz, 5% derate | | 56.20 ns | at least 0 ns | routed logic | CI |
| Logic hold slack | same | | 0.095 ns | at least 0 ns | routed logic | CI |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. The compression point is read before the bias loop has followed the drive (doc/failures/p1db_dwell.md). With enable low the supply current is the subthreshold leakage of the off devices (see Off state).

## Offsets and trim

Mismatch moves the untrimmed chain current, and the trim takes that out at 27 C. Over 50 fixed-seed samples at tt, each trimmed at 27 C and measured at -40, 27 and 125 C (doc/mismatch.md, with only the core extracted and one ground, trimmed bench on commit 44d6b23, offset bench on commit 2d5214d):

| Figure | Mean | Sigma | Range |
|---|---|---|---|
| Chain current error before trim, code 16 | +0.03% | 3.23% | -7.02 to +6.63% |
| Chain current after trim, 27 C | 6.002 mA | 0.038 mA | 5.93 to 6.08 mA |
| Chain current after trim, -40 C | 6.016 mA | | 5.91 to 6.11 mA |
| Chain current after trim, 125 C | 5.994 mA | | 5.90 to 6.10 mA |
| Move of each sample's current from 27 C to -40 C | | | -0.71 to +1.13% |
| Move of each sample's current from 27 C to 125 C | | | -0.93 to +0.71% |
| Comparator input offset | +0.097 mV | 0.373 mV | -0.87 to +0.98 mV |

The codes found span 12 to 20, and no sample ends on the reject codes 0 or 31. Over every sample and temperature the trimmed current stays within -1.7 and +1.8% of 6.0 mA. The error budget below takes the measured drift with mismatch in place of the nominal part's drift.

| Source | Error | From |
|---|---|---|
| Quantisation: the trip point sits half an LSB above 6.0 mA, and the largest step is 1.67% | 0.83% | dac_lsb |
| Rsense to Rref ratio, unit mismatch, 3 sigma | 0.9% | the plan's budget, inside the measured spread |
| 20 uA copy for the reference branch, 3 sigma | 1.2% | the plan's budget, inside the measured spread |
| Comparator offset, 3 x 0.373 mV on the 150 mV drop | 0.75% | mismatch record |
| Drift from the 27 C trim to -40 and 125 C, with mismatch, worst of 50 samples | 1.13% | mismatch record |
| Total, quantisation and drift added, the random parts in RSS | 3.6% | against 6% |

## Matching

Both ports meet their rows in the band at every corner, with the package grounds in place, and both reach the -10 dB design target at tt, slow and fast. The input match is a series MIM and a shunt coil to the rail, and the output match is stage 2's drain coil and tank MIM with a series MIM. The input MIM's bottom plate sits on rfin, so its substrate capacitance loads the 50 ohm side and not the gate, and no resistor loads the gate but the feedback. The table gives each port's impedance at 2.45 GHz with the other port in 50 ohm (datasheet record on the working tree of 2026-12-23 on commit d50aad3, doc/datasheet_figures.md). Magic's extraction counts the met4 to met3 overlap under each MIM plate on top of the MIM itself, so every extracted MIM reads about 4.5% large.

| Corner | S11, 2.4 to 2.5 GHz | Input impedance | S22, 2.4 to 2.5 GHz | Output impedance |
|---|---|---|---|---|
| tt | -11.87 dB | 64.3 + j22.8 ohm | -17.77 dB | 45.3 + j10.4 ohm |
| slow | -11.23 dB | 67.8 + j25.6 ohm | -13.94 dB | 46.4 + j18.3 ohm |
| fast | -13.83 dB | 60.8 + j15.4 ohm | -20.57 dB | 43.5 + j2.1 ohm |

The input sits near 61 to 68 ohm with some series inductance, which the package grounds add, and the output near 45 ohm. You need no external match on a 50 ohm line. If the part drives or is driven by another impedance, add that match outside ligain. The input match is tuned with the 0.2 nH ground in place, so a package with much less ground inductance moves S11 toward -7 dB (see Package ground), and extra series inductance of the bond wires on rfin moves the input further from 50 ohm at 2.45 GHz.

`make touchstone` writes Touchstone files of the trimmed part from 0.5 to 5 GHz at each corner into build/touchstone/, for your own system simulation. They are not kept in the repository.

## Package ground

The part has two grounds. vss returns the bias blocks, the trim logic and the decoupling, and vss_rf returns the gain stages, their replicas and the RF network. Every figure in this datasheet holds with each returned to board ground through its own 0.2 nH and 0.05 ohm, several downbonds to an exposed paddle, and with the RF ports, the supply and the reference on board ground. Keep the two apart on the die and in the package, and join them only on the board's ground plane. The vss_rf inductance sits in series with both stages' sources, so it sets the gain, the input match and the stability. The ground record (doc/ground.md, `make ground`) trims the part at tt, slow and fast and then sweeps the inductance of both grounds together. The table gives tt.

| Ground inductance, each ground | Lowest K | S21 at 2.45 GHz | Worst S11 in band |
|---|---|---|---|
| 0 nH | 3.60 | 19.16 dB | -10.65 dB |
| 0.2 nH (the package of every bench) | 2.25 | 17.63 dB | -11.87 dB |
| 0.5 nH | 1.53 | 15.76 dB | -9.95 dB |
| 0.7 nH | 1.02 | 14.72 dB | -8.65 dB |
| 1 nH | 0.48 | 13.39 dB | -7.24 dB |

At tt and fast, K stays above 1 and S21 at least 12 dB up to 0.7 nH on each ground, and at slow up to 0.5 nH (K 1.28 at 0.5 nH, 0.75 at 0.7 nH); at 1 nH K falls to 0.48, 0.25 and 0.62 at tt, slow and fast while S21 stays above 12 dB (ground record at tt, slow and fast, commit d50aad3). Over the corners the row k_ground holds K above 1 with 0.5 nH on each ground at codes 0, 16 and 31 and at -40 and 125 C, with 1.05 at worst (fast, -40 C, code 31; CI run of commit 08fe658). Keep each ground at 0.5 nH or less, and near 0.2 nH, because the matches are tuned with the ground in place. A MIM from stage 1's drain to vss_rf inside the RF network holds K above 1 with 0.5 nH on the grounds, where the stages' shared return would otherwise make the chain unstable near 4 GHz at code 31 and -40 C; no resistor loads the input gate (doc/failures/ground_inductance_dip.md).

## Supply ripple

The split of the grounds keeps the supply's ripple out of the RF path. The bench supply_ripple drives the supply source behind its 1 nH bond wire with a small-signal ripple at code 16 and reads the rail against vss_rf and rfout against board ground, each relative to the ripple at the source (CI run of commit 08fe658):

| Corner | Rail at 10 kHz | Rail at 1 MHz | Rail, worst to 100 MHz | rfout, worst from 2.4 to 2.5 GHz |
|---|---|---|---|---|
| tt | -53.9 dB | -34.6 dB | -13.5 dB (32 MHz) | -39.6 dB |
| slow | -50.7 dB | -32.8 dB | -14.0 dB (35 MHz) | -33.8 dB |
| fast | -54.6 dB | -32.2 dB | -13.3 dB (28 MHz) | -43.4 dB |

In the band the rail itself carries the ripple about 14 dB down against vss_rf, because its decoupling returns to vss, but the tanks hang between the rail and the stages, so the gain does not see it.

With one ground shared by the gain stages and the decoupling, the same bench read only 2.1 to 4.1 dB down at rfout on the schematic (doc/failures/shared_ground_ripple.md). Supply noise near the band, such as the sensor chip's own transmitter or digital harmonics, therefore reaches the output at least 33.8 dB down.

## Coils

The coils are lumped models with a Q of 10 at 2.45 GHz, and their series metal is the kit's met5 resistor at 1 ohm per nH.

| Coil | Role | Inductance |
|---|---|---|
| xlin | input match, shunt to the gate bias | 7.15 nH |
| xl1 | stage 1 load | 8.7 nH |
| xl2 | stage 2 load and the shunt arm of the output match | 5.0 nH |

The coil record (doc/coils.md, `make coils`) adds a winding capacitance across every coil and lowers the self-resonance from none to 4 GHz (coil record at tt, the working tree on commit 08fe658). K stays above 1 and S21 at least 12 dB over the whole sweep, down to 4 GHz, where K is 2.81 and S21 16.37 dB. The input match is the first to suffer: S11 stays below -7 dB down to a self-resonance of 5 GHz (-7.35 dB) and reaches -5.63 dB at 4 GHz. Every coil must therefore resonate at 5 GHz or above.

## Reference current

After trim the chain current follows iref one for one, because the DAC and the trip point both scale with it. The trim takes out the reference's error at 27 C, and its drift after trim, its output resistance and its compliance are yours. The reference bench trims at code 16 on the pins, feeds iref from a 1 Mohm source, and steps it by 5% (reference bench at the three corners and at -40 and 125 C, run of commit 44d6b23, with only the core extracted and one ground; the CI run of commit 08fe658 gives 0.990 at tt and 0.988 at fast on the drawn part with two grounds).

| Figure | tt | Worst over the corners and -40 to 125 C | Requirement |
|---|---|---|---|
| Chain current's sensitivity to the pin current | 0.988 | 0.972 (slow, 125 C) | 0.9 to 1.1 (own row) |
| Chain current's sensitivity to the source's current, 1 Mohm source | 0.962 | 0.941 (slow, 125 C) | |
| iref pin voltage | 1.222 V | 1.136 V (fast, -40 C) to 1.347 V (slow, 125 C) | source compliance |
| Pin voltage shift from the trim point (1.8 V, 27 C) | 0 mV | +36.1 mV (slow, 125 C) | |
| Chain settling after the 5% step, within 10% | 0.35 us | 0.40 us (fast) | |

The source must deliver 20 uA into the iref pin at up to 1.35 V with a 1.62 V supply. An output resistance of at least 0.36 Mohm keeps the added chain current error within 0.5%, because the pin moves by up to 36 mV from the trim point over supply and temperature. The pin keeps taking the reference current while enable is low, since the reference diode has no switch, so turn the reference off too if you need the least off current.

## Off state

With enable low the error amplifier pulls the pass gate to vdd, the DAC, the comparator and the amplifier lose their bias, and the logic resets. The supply current is then the subthreshold leakage of the off devices, mostly the 1200 um pass device and the DAC's code inverters.

| Corner | Supply current, enable low | Rail while off | Limit (own rows) |
|---|---|---|---|
| tt | 0.004 uA | 0.18 V | at most 1 uA, and 15 uA |
| slow | 0.0007 uA | 0.31 V | at most 1 uA, and 15 uA |
| fast | 7.60 uA | 0.36 V | at most 15 uA |

The figures come from the idle bench, a 2 us transient with the clock stopped and the trim pins at 31, in the CI run of commit 08fe658, with every drawn block extracted. The 15 uA bound leaves room for the leakage at fast and less than one 20 uA bias branch, so a branch left on fails it at every corner.

The rail is not driven while off. It floats to where the pass device's leakage equals the subthreshold current of the gain stages and replicas, whose gates and drains both sit on the rail, which is 0.18 V at tt, 0.31 V at slow and 0.36 V at fast (idle bench, CI run of commit 08fe658). The pass device is drawn at L = 0.17 um, not the minimum, to keep this leakage low at fast and 125 C (doc/failures/idle_current_fast.md).

## Curves

The curves come from the datasheet record (`make datasheet-plots`, the working tree on commit d50aad3), with every drawn block extracted and both package grounds in place.

![S21 and S11 against frequency at the three corners](plots/s_parameters.png)

S21 after a 27 C trim against temperature comes from the real-number model, because a sweep in 5 C steps is too long to run on transistors.

![S21 after trim against temperature, model](plots/model_s21.png)

![Chain current against trim code](plots/chain_current.png)

![Rail start-up from enable](plots/startup.png)

The settling time runs from the enable edge to the moment the rail last enters a band of 1% around its final value. The final value is the operating point at the same code with enable high, and the startup bench solves it twice, once by ngspice's own sequence and once by source stepping alone, which must agree within 0.1 mV. A rail that is still outside the band at the end of the 2.4 us run counts as the whole run after enable, 2.2 us, which fails the row.

## Layout

Every analog block but the coils is drawn and passes DRC in KLayout and Magic and LVS against its schematic, each in its own configuration (CI run of commit 08fe658); the RF network's configuration ends SIGNOFF OPEN on its pending row rfnet_shunt. The top level is not drawn. You place the blocks, the three coils and the logic, and join them as cells/ligain.spice does.

| Block | Size | Holds |
|---|---|---|
| ligain_core | 69.7 x 227.7 um | Gain transistors with their replicas, the pass device and the DAC |
| ligain_ea | 148.4 x 50.9 um | Error amplifier with its Miller MIM |
| ligain_cmp | 171.1 x 268.9 um | Trim comparator |
| ligain_sense | 490.0 x 242.4 um | Sense bank and reference chain |
| ligain_decap | 280.3 x 311.4 um | Rail and supply decoupling |
| ligain_rfnet | 160.0 x 97.7 um | MIMs and poly resistors of the RF chain, with the MIM from stage 1's drain to vss_rf |

Each gain stage returns its sources through its own plates to the core's vss_rf pin, a met3 bar 4 um tall along the core's bottom edge, with 0.163 ohm of metal and cuts in series with each stage's sources at the high resistor corner (CI run of commit 08fe658). Join that bar to vss_rf's downbonds along its whole length under both stages, so that the stages share no return metal outside the core either. The core's vss pin, for the DAC, mirrors and logic, is its own trunk at the left edge, and vdd is the 4 um trunk at the right edge. The gain row with its tap strips, and the whole RF network, are drawn under the kit's substrate marker (81/53) and tapped to vss_rf, so that an extraction of your level keeps vss_rf's substrate apart from the substrate that vss taps. The extraction does not model the substrate's resistance between the two regions.

## Current density

Every drawn path that carries DC current is rated against the kit's limit. The limits are the average DC current densities of the kit's technology LEF (sky130_fd_sc_hd, nom), given for a 90 C junction: 2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4, and 0.36, 0.29, 0.48 and 0.48 mA a cut for mcon, via1, via2 and via3. Because the part is specified to 125 C, each limit is derated by Black's equation with a current exponent of 2 (Black, Electromigration failure modes in aluminum metallization for semiconductor devices, Proceedings of the IEEE, 1969) and an activation energy of 0.7 eV, which gives a factor of 0.374. Each device's current is its largest DC current at trim code 31 at the fast corner (ff, 1.98 V, 125 C), in normal or test mode. The density bench of signoff/ligain.toml simulates these currents in one operating point for each mode of the whole circuit, with every drawn block extracted, and rates the pieces of the core, the error amplifier, the comparator and the sense network at them. Its rows core_current_density, ea_current_density, cmp_current_density and sense_current_density hold each block's worst ratio at 1 or less. The LEF gives li and licon no limit, so they are not rated.

| Block | Worst ratio to the derated limit | Where |
|---|---|---|
| ligain_core | 0.906 | the pass row's vdd track, 7.59 mA in 8 um of met2 |
| ligain_ea | 0.881 | the enable switch xm7e's single via1 cut to vss, 0.096 mA |
| ligain_cmp | 0.916 | the single via1 cut of a load bar's head (xrb) to vdd, 0.099 mA |
| ligain_sense | 0.299 | the top tab's met4, 7.61 mA |

The figures come from the density bench in the CI run of commit 08fe658, at the fast corner.

The decoupling carries no DC current, and the RF network only the few microamperes that the feedback resistors pass between the coils' drops (13.5 uA at most), so neither has a row. The routes between the blocks are yours until the top level is drawn. Size every one that carries the chain's current to the same derated limit: at 7.5 mA that is at least 7.2 um of met1 or met2, 3.0 um of met3 or met4, and 42 via2 or via3 cuts.

The sense network's figures hold only if you meet its pins where they are drawn. Feed pass_out on the top tab and take the rail to the coils and the decoupling from the bottom tab's outer edge, both at x = 113.9 um from the first bar's left edge. Wire rail_cmp (the m4 pad at x = 231.5 um) to the comparator, rail_ea (the m4 pad below the rail tab) to the error amplifier's non-inverting input, and ref (the met3 pad over the chain near (254, 3.1) um) to the comparator and the 20 uA copy. Each of these inputs reaches its own point on the force path through a metal resistor of the kit, so the chain's 6 mA stays out of the comparison, and the error amplifier senses the rail where the route to the coils leaves the block. That route must stay within 0.1 ohm.

![ligain_core layout](ligain_core.png) ![ligain_ea layout](ligain_ea.png) ![ligain_cmp layout](ligain_cmp.png)

![ligain_sense layout](ligain_sense.png)

![ligain_decap layout](ligain_decap.png) ![ligain_rfnet layout](ligain_rfnet.png)

## Models for integration

rtl/ligain_model.sv is a real-number SystemVerilog model of the part. It takes the DAC code and test mode, gives the comparator's decision, and gives the chain current and S21 at 2.45 GHz for any temperature and supply. Its parameters are read from a file of name and value lines. The fitted sets for tt, slow and fast are rtl/ligain_model_tt.params, rtl/ligain_model_slow.params and rtl/ligain_model_fast.params, and a title line starting with # names the run that made each one. Each set holds the comparator's offset (0.0043 to 0.0053 mA of chain current, 0.11 to 0.13 mV at its input), the rail's settling (a time constant of 32 to 45 ns) and the decision delay (105 to 109 ns), fitted on every drawn block extracted (commit 450e828), so a test program that samples the comparator sooner than the rail settles misses codes on the model as it would on silicon. Load a set with `model.load_parameters(PATH)` and `model.check_parameters()`. An unparsed line or a missing parameter stops the simulation. rtl/ligain_ctrl.sv is the trim controller, which has been through the kit's stock OpenROAD flow on sky130_fd_sc_hd (161 cells, 1699 um2).
