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

The figures below are from the schematic (transistors, with estimated wire loads), from `signoff run signoff/ligain.toml` in the CI run of commit 71e0ef8, and the two drift rows from the CI run of commit 34faebe. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 125 C, low R and C), and a row marked with temperatures is run at each of them at every corner. The trim search runs at 1.8 V and 27 C, as a tester runs it, and the part is measured at the corner's own supply and temperature. The core is not drawn yet, so no figure is from an extracted layout.

| Row | Limit | tt | Worst over the corners | Bench |
|---|---|---|---|---|
| S21 at 2.45 GHz after trim, -40 to 125 C | at least 12 dB | 14.40 to 16.67 dB | 14.17 dB (slow, 125 C) | trimmed |
| S21 spread over every corner and temperature | at most 4 dB | | 2.94 dB (14.17 to 17.11 dB) | trimmed |
| S11, 2.4 to 2.5 GHz | below -7 dB | -12.04 dB | -11.06 dB (fast) | trimmed |
| Rollett K, 0.1 to 10 GHz, codes 0, 16 and 31, at -40 and 125 C | above 1 | 4.88 | 4.63 (slow, -40 C) | stability |
| Rollett \|delta\| | below 1 | 0.9968 | 0.9969 (slow, 125 C), at 0.1 GHz where both series capacitors block | stability |
| Chain current after trim | 5.64 to 6.36 mA | 5.93 mA (code 16) | 5.90 to 6.12 mA | trimmed |
| Chain current after trim, 8 mismatch samples | 5.64 to 6.36 mA | 5.91 to 5.96 mA (codes 12 to 20) | | trimmed |
| Chain current error before trim, 8 mismatch samples | printed | -6.9 to +5.8% | | trimmed |
| Trimmed current, 1.8 V to the corner's supply at 27 C (the project's own row) | within 1.7% | 0% | -0.50% (slow), +0.29% (fast) | trimmed |
| Trimmed current, 27 C to -40 and 125 C at 1.8 V (the project's own row) | within 1.5% | +0.13 and +0.40% | +1.52% (fast, 125 C), not met | trimmed |
| Rail loop phase margin, codes 0 and 31 | at least 50 deg | 83.4 deg | 80.3 deg (fast) | rail_loop |
| Rail within 1% of final after enable, codes 0 and 31 | at most 2 us | 0.31 us | 0.39 us (fast) | startup |
| Power from 1.8 V at code 31, test mode off | at most 24 mW | 15.04 mW | | power |
| Whole circuit, self-trimmed, gain of a -40 dBm tone | at least 12 dB | 15.46 dB (code 16) | 14.23 dB (fast, code 15) | function |
| Output 1 dB compression (stretch) | above -5 dBm | -5.43 dBm, not met | | p1db |
| Noise figure at code 16, estimated from .noise (stretch) | below 6 dB | 4.74 dB | | noise |

The loop-gain phase at 10 kHz is -62 to -81 deg with 52 to 57 dB of gain at every corner, which shows negative feedback. The temperature drift at fast and 125 C is over the 1.5% drift term of the current budget, although the locked current row holds there (6.12 mA). Stage 1 rises 2.3% from 27 to 125 C while stage 2 holds, because the replica's metal reproduces only the mean of the two stages' gate drops. The row stands in signoff/pending. The real-number model, the logic bench and the logic's flow are not built yet, so their rows stand there too, with the drawn core and the faults F2 to F4.

## Bench run times

Each bench was timed at tt on one thread a run, on the schematic. A run of trimmed holds seven ngspice processes (the untrimmed point, the search, the trimmed point, the S-parameters and three points for the drift rows), because Icarus runs once in an ngspice process. The clock runs only while the search needs it, since every clock edge rings the bond wire and costs time steps. The whole CI run took about 15 minutes on 8 cores.

| Bench | Runs in CI | CPU time a run at tt |
|---|---|---|
| trimmed | 3 corners x 3 temperatures, and 8 mismatch samples at tt | about 120 s |
| function | 3 corners, and the fault ea_inputs_swapped at tt | 120 s |
| p1db | tt | 169 s |
| startup | 3 corners | 22 s |
| power | tt | 14 s |
| stability | 3 corners x 2 temperatures | 4 s |
| rail_loop | 3 corners | 3 s |
| noise | tt | 2 s |
| sizing script (`make sizing`) | once | 61 s |

## Design

| Block | Contents |
|---|---|
| ligain_gm | Two common-source stages of nfet_01v8 with 2 um fingers at L = 0.15 um (37 and 23 fingers) and a 6-finger diode-connected replica at the same 50 uA/um. The replica is fed through 43.6 ohm of met4, which reproduces the chain's mean gate drop across the coils' metal. |
| ligain_rf | Input series MIM and 7.25 nH shunt coil, 9.8 nH drain coils tuned by MIMs to the rail, shunt feedback of about 590 ohm on the first stage and 6.1 kohm on the second, output series MIM |
| ligain_ind | Coil model with 1 ohm per nH of metal in series (the kit's thick-metal temperature coefficients) and a parallel loss for a Q of 10 at 2.45 GHz |
| ligain_dac | iref mirror with wide-swing cascodes, 44 fixed and 31 switched PMOS units of 10 uA into the replica (441, 601 and 751 uA at codes 0, 16 and 31, an LSB of 1.66%, from the block bench loop_dac at tt), and the 20 uA copy for the comparator's reference branch |
| ligain_ea | Two-stage Miller amplifier with an lvt input pair, the rail on the non-inverting input |
| ligain_pass | 1000 um of pfet_01v8 at L = 0.15 um |
| ligain_sense | 101 parallel units (25 ohm) and 3 series units (7575 ohm) of one res_generic_po unit, a ratio of exactly 303 |
| ligain_cmp | lvt preamplifier with poly loads, a second stage and a kit inverter, held low while off |
| ligain_decap | 103 pF of MIM on the rail at the low cap corner, and MIM on vdd |
| ligain_logic | rtl/ligain_ctrl.sv in d_cosim (Icarus), kit buffers on every pin, and the code mux repeated in kit cells so that an operating point sees the trim pins |

The sizing script in sizing/ fits a unilateral model of nfet_01v8 from ngspice two-port runs over finger count, screens candidates by their maximum achievable gain less the matching networks' loss, searches the loaded network at the nine corner and temperature points, and checks the pick in transistors. `make sizing` writes the pick to build/sizing/pick.txt, and a test holds cells/ligain_gm.spice and cells/ligain_rf.spice to it.

The search waits 24 clocks after test_en rises and 8 clocks a bit at 10 MHz. The comparator is read through a two-flop synchroniser, so the rail and chain current get 6 clocks (600 ns) to settle after each step. The block bench loop_step measured the MSB step (42 to 46 mV on the rail) settling to 0.1 mV in 0.12 us at tt and 0.14 us at slow, and the startup bench measured start-up within 1% in 0.39 us at most, so both waits hold more than four times the measured settling. The comparator decides a 1 mV overdrive through the reference resistor in 76 to 90 ns (block bench cmp_speed). A search takes 6.7 us from test_en to done.

Design failures met on the way, with their causes and fixes, are in doc/failures/. The design review table, with the cases of both reviews of the plan and the runs that cover them, is doc/design_review.rst.

## Planted faults

| Fault | Patch | Must fail | Caught |
|---|---|---|---|
| Error amplifier inputs swapped from their right polarity | tests/faults/ea_inputs_swapped.patch | function_tt | yes, in the CI run of commit 71e0ef8: the rail latches high, the search returns code 0 and the gain is -31.05 dB |

Faults F2 to F4 come with the parts that they test and stand in signoff/pending.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked by the input series capacitor |
| rfout | output | 50 ohm RF output through the lumped output match, DC-blocked |
| vdd, vss | supply | 1.62 to 1.98 V, and ground |
| iref | input | 20 uA reference current, sunk into vss |
| clk | input | Test clock, 10 MHz, used only in test mode |
| enable | input | High turns the rail and the chain on; low holds the logic in reset |
| trim[4:0] | input | Static trim code, used when test_en is low |
| test_en | input | A rising edge starts the trim search, and high drives the DAC from it |
| trim_code[4:0] | output | Code found by the search, held until the next search |
| done | output | High once the search has finished |

## Trimming a part

Raise enable, then test_en, with the clock running. After about 7.5 us done rises and trim_code holds the code whose chain current lies nearest below the 6.06 mA trip point. Program that code into trim[4:0] and drop test_en. Codes 0 and 31 mean that the part's bias lies outside the trim range, and such a part must be rejected. Dropping test_en during a search aborts it and clears done. The clock is needed only in test mode and can stop once the code is programmed.

## Tools and set-up

You need ngspice (45 or newer, with XSPICE and d_cosim), Icarus Verilog, Python 3 with venv, the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the pending list in signoff/pending.

| Command | Does |
|---|---|
| `make` | Builds the logic and the sizing pick, then runs the whole-circuit function bench at tt and prints the trim code and the gain |
| `make check` | Runs the project's tests and then `signoff run signoff/ligain.toml` |
| `make sizing` | Runs the maximum-achievable-gain sizing script into build/sizing/pick.txt |

CI (.ci/run) builds everything from source, runs `make test`, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block, and the top level cells/ligain.spice |
| rtl/ | ligain_ctrl.sv, the trim search and code mux |
| benches/ | ngspice decks and command benches of the locked rows; benches/blocks/ holds block benches |
| sizing/ | The maximum-achievable-gain sizing script |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the sizing script, the bench measurements and the logic; planted faults in tests/faults/ |
| doc/ | The design review table and notes on design failures |
