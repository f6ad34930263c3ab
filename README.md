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

The figures below are from the schematic (transistors, with estimated wire loads) at the typical corner (tt, 1.8 V), each from `signoff sim signoff/ligain.toml BENCH --corner tt` on the bench named in the last column. Every corner (tt; ss at 1.62 V, -40 C, high R and C; ff at 1.98 V, 125 C, low R and C) is run by `signoff run` in CI, which prints the whole table. The core is not drawn yet, so no figure is from an extracted layout.

| Row | Limit | Figure at tt | Bench |
|---|---|---|---|
| S21 at 2.45 GHz after a 27 C trim, at -40, 27 and 125 C | at least 12 dB | 16.67, 15.49 and 14.40 dB | trimmed |
| S11, 2.4 to 2.5 GHz | below -7 dB | -12.04 dB | trimmed |
| Rollett K, 0.1 to 10 GHz, codes 0, 16 and 31, at -40 and 125 C | above 1 | 4.88 | stability |
| Rollett \|delta\| | below 1 | 0.9968 (at 0.1 GHz, where both series capacitors block) | stability |
| Chain current after trim | 5.64 to 6.36 mA | 5.93 mA (code 16) | trimmed |
| Chain current after trim, 8 mismatch samples | 5.64 to 6.36 mA | 5.91 to 5.96 mA (codes 12 to 20) | trimmed, `--samples 8` |
| Chain current error before trim, 8 mismatch samples | printed | -6.9 to +5.8% | trimmed, `--samples 8` |
| Rail loop phase margin, codes 0 and 31 | at least 50 deg | 83.4 deg (loop-gain phase at 10 kHz -81 deg, negative feedback) | rail_loop |
| Rail within 1% of final after enable, codes 0 and 31 | at most 2 us | 0.31 us | startup |
| Power from 1.8 V at code 31, test mode off | at most 24 mW | 15.04 mW | power |
| Whole circuit, self-trimmed, gain of a -40 dBm tone | at least 12 dB | 15.46 dB (code 16) | function |
| Output 1 dB compression (stretch) | above -5 dBm | -5.43 dBm, not met | p1db |
| Noise figure at code 16, estimated from .noise (stretch) | below 6 dB | 4.74 dB | noise |

The real-number model, the logic bench and the logic's flow are not built yet, so their rows stand in signoff/pending with the drawn core and the faults F2 to F4.

## Bench run times

Each bench was timed at tt on one thread a run, on the schematic. A run of trimmed holds four ngspice processes (the untrimmed point, the search, the trimmed point and the S-parameters), because Icarus runs once in an ngspice process.

| Bench | Runs in CI | CPU time a run at tt |
|---|---|---|
| trimmed | 3 corners x 3 temperatures, and 8 mismatch samples at tt | about 92 s |
| function | 3 corners, and the fault ea_inputs_swapped at tt | 120 s |
| p1db | tt | 264 s |
| startup | 3 corners | 22 s |
| power | tt | 14 s |
| stability | 3 corners x 2 temperatures | 4 s |
| rail_loop | 3 corners | 3 s |
| noise | tt | 2 s |
| sizing script (`make sizing`) | once | 61 s |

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
