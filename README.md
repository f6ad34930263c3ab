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

RESULTS_TABLE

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

Raise enable, then test_en, with the clock running. After about 7.5 us done rises and trim_code holds the code whose chain current lies nearest below the 6.06 mA trip point. Program that code into trim[4:0] and drop test_en. Codes 0 and 31 mean that the part's bias lies outside the trim range, and such a part must be rejected. Dropping test_en during a search aborts it and clears done.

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
