# ligain model bench

import re
import subprocess
from pathlib import Path

import numpy as np

import ligain_sim as sim
import model_fit as fit
from trimmed import NOMINAL_MA, PORTS, params

ROOT = Path(__file__).resolve().parent.parent

# Fitting grid at the corner's supply, and the points kept out of the fit
FIT_TEMPERATURES = (-40, 27, 125)
FIT_CODES = (0, 7, 24, 31)
CHECK_TEMPERATURES = (-10, 85)
DEVICE_SCALES = (0.7, 1.0, 1.3)
SWEEP_TEMPERATURES = range(-40, 130, 5)

# The search's conditions, as a tester trims
TRIM_TEMPERATURE = 27
TRIM_SUPPLY = 1.8

STAGES = tuple(sim.STAGE_CURRENTS)

# Timing runs: the MSB set and cleared in test mode, and the comparator alone stepped through 1 mV of
# overdrive each way. Each time is the middle of its 1 ns edge.
STEP_UP_S = 50.5e-9
STEP_DOWN_S = 750.5e-9
STEP_END_S = 1450e-9
FALL_S = 100.5e-9
RISE_S = 700.5e-9
DECISION_END_S = 1000e-9
FINAL_SPAN_S = 100e-9

# The search's tolerance on the chain current, 0.1 mV of the rail at 7 per volt as in the loop_step bench
SETTLE_TOLERANCE = 7e-4


def analog_top():
    """The top level without its logic, as a subcircuit whose code, enable and test nets are pins."""
    text = (ROOT / "cells" / "ligain.spice").read_text()
    body = re.search(r"^\.subckt ligain .*?$(.*?)^\.ends", text, re.S | re.M | re.I)[1]
    lines, skipping = [], True
    # Drop the header's continuation and the logic's instance
    for line in body.splitlines():
        if line.startswith("+"):
            if not skipping:
                lines.append(line)
            continue
        if line.strip():
            skipping = line.split()[0] == "xlogic"
        if not skipping:
            lines.append(line)
    if not any(line.startswith("xcore") for line in lines):
        raise sim.BenchError("cells/ligain.spice has no xcore instance")
    header = ".subckt ligain_analog vdd vss vss_rf rfin rfout iref en c4 c3 c2 c1 c0 tst cmp"
    return "\n".join([header, *lines, ".ends ligain_analog"])


def instance(path, name):
    """A device line of a cell, joined with its continuations, without its comment."""
    text = (ROOT / path).read_text()
    match = re.search(rf"^{name}\s.*?$(\n\+.*?$)*", text, re.M)
    if not match:
        raise sim.BenchError(f"{path} has no {name}")
    return re.sub(r"\s*[;$].*$", "", match[0].replace("\n+", " "), flags=re.M).split()


def package_ground():
    """The harness's own returns of vss and vss_rf to board ground, and the value of their inductance."""
    text = (ROOT / "benches" / "harness.spice").read_text()
    lines = [line for line in text.splitlines() if re.match(r"[lr]gnd(_rf)?\s", line)]
    inductance = re.search(r"\blground=(\S+)", text)
    if len(lines) != 4 or inductance is None:
        raise sim.BenchError("benches/harness.spice lacks a package ground (lgnd, rgnd, lgnd_rf, rgnd_rf and lground)")
    return "\n".join([f".param lground={inductance[1]}", *lines])


def step_source(bit):
    """The MSB pin's step, set and cleared in the timing run; every other pin keeps its level."""
    if bit != 4:
        return f"rc{bit} c{bit}_s c{bit} 50"
    points = (f"0 0 {STEP_UP_S - 0.5e-9:.6g} 0 {STEP_UP_S + 0.5e-9:.6g} {{vsup}} "
              f"{STEP_DOWN_S - 0.5e-9:.6g} {{vsup}} {STEP_DOWN_S + 0.5e-9:.6g} 0")
    return f"vstep4 c4_t c4_s pwl({points})\nrc4 c4_t c4 50"


def comparator_steps():
    """+30 mV, then 1 mV under the threshold, -30 mV, then 1 mV over it."""
    levels = [(0, 0.03), (FALL_S, -0.001), (400.5e-9, -0.03), (RISE_S, 0.001)]
    points = [f"0 {levels[0][1]}"]
    for (_, before), (at, after) in zip(levels, levels[1:]):
        points.append(f"{at - 0.5e-9:.6g} {before} {at + 0.5e-9:.6g} {after}")
    return " ".join(points)


def block_deck(settings):
    """Bias loop and chain with the code on pins, the gain device and the feedback resistors alone."""
    defined = sim.defined_subcircuits(settings["SIGNOFF_NETLIST"])
    missing = [name for name in sim.BLOCKS if name not in defined and name != "ligain_logic"]
    if missing:
        raise sim.BenchError(f"{settings['SIGNOFF_NETLIST']} lacks {' '.join(missing)}: list them in the bench's cell")
    device = instance("cells/ligain_gm.spice", "xm1")
    feedback = [instance("cells/ligain_rfnet.spice", name) for name in ("xrf1", "xrf2")]
    code_pins = "\n".join(
        f"ec{bit} c{bit}_s 0 vbond 0 {{floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})}}\n{step_source(bit)}"
        for bit in range(5))
    return f"""* ligain model block runs
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
{sim.parent_body('ligain_rf')}
{analog_top()}
.param vsup={{vdd}} code=16 test=0 idevice=3m

* supply through the bond wire
vsupply vbond 0 {{vsup}}
lbond vbond vbw 1n
rbond vbw vdd 0.2

* reference current
iiref 0 iref 20u
riref iref 0 1g
ciref iref 0 2p

* Drive the logic's outputs from 50 ohm sources that follow the supply, as its kit buffers do.
eenable en_s 0 vbond 0 1
renable en_s en 50
{code_pins}
etst tst_s 0 vbond 0 {{test}}
rtst tst_s tst 50
ccmp cmp 0 5f

{package_ground()}
xdut vdd vss vss_rf rfin rfout iref en c4 c3 c2 c1 c0 tst cmp ligain_analog
{PORTS}
* gain device alone, diode-connected as in the chain
idevice 0 ddevice {{idevice}}
xdevice ddevice ddevice 0 0 {' '.join(device[5:])}

* feedback resistors alone
vfeedback1 f1 0 0.01
xfeedback1 f1 0 {' '.join(feedback[0][3:])}
vfeedback2 f2 0 0.01
xfeedback2 f2 0 {' '.join(feedback[1][3:])}
"""


def chain_lines(tag):
    lines = ["op"]
    for index, vector in enumerate(STAGES, 1):
        lines.append(f"let value = 1000*abs({vector})")
        lines.append(f'echo "figure: {tag}_stage{index} $&value"')
    lines.append("let value = v(xdut.ref) - v(xdut.rail_cmp)")
    lines.append(f'echo "figure: {tag}_sense $&value"')
    return lines


def block_control(vdd, device_currents):
    lines = ["op", "let tcorner = @rbond[temp]", "set tcorner = $&tcorner"]

    def point(code, test, supply, temperature):
        lines.extend([f"alterparam code={code}", f"alterparam test={test}", f"alterparam vsup={supply}", "reset",
                      f"option temp={temperature}"])

    # Grid: chain currents and S21 over code and temperature at the corner's supply
    for temperature in (*FIT_TEMPERATURES, *CHECK_TEMPERATURES):
        for code in FIT_CODES:
            tag = f"grid_{code}_{temperature}".replace("-", "m")
            point(code, 0, vdd, temperature)
            lines.extend(chain_lines(tag))
            lines.extend(["sp lin 3 2.4g 2.5g", "let value = db(s_2_1)[1]", f'echo "figure: {tag}_s21 $&value"'])

    # Trim conditions: the sense network in test mode at 1.8 V and 27 C
    for code in (0, 31):
        point(code, 1, TRIM_SUPPLY, TRIM_TEMPERATURE)
        lines.extend(chain_lines(f"trim_{code}"))

    # Supply: code 16 at 27 C
    for supply in (1.62, 1.8, 1.98):
        point(16, 0, supply, TRIM_TEMPERATURE)
        lines.extend(chain_lines(f"supply_{int(round(supply * 100))}"))

    # Gain device gm and the feedback resistors
    for temperature in FIT_TEMPERATURES:
        for index, current in enumerate(device_currents):
            tag = f"device_{index}_{temperature}".replace("-", "m")
            lines.extend([f"alterparam idevice={current:.6g}", "reset", f"option temp={temperature}", "op",
                          "let value = @m.xdevice.msky130_fd_pr__nfet_01v8[gm]",
                          f'echo "figure: {tag}_gm $&value"',
                          f'echo "figure: {tag}_ma {1000 * current:.6g}"'])
        for index in (1, 2):
            lines.extend([f"let value = 0.01/abs(i(vfeedback{index}))",
                          f'echo "figure: feedback{index}_{temperature}_ohm $&value"'.replace("-", "m")])
    lines.append("option temp=$tcorner")

    # Rail level at the trip point, the comparator's common mode
    point(16, 1, vdd, "$tcorner")
    lines.extend(["op", "let value = v(xdut.rail)", 'echo "figure: rail_v $&value"'])

    # MSB set and cleared in test mode
    point(0, 1, vdd, "$tcorner")
    lines.extend([f"save {' '.join(sim.COIL_VECTORS)}",
                  f"tran 0.5n {STEP_END_S:.6g} 0 2n",
                  f"let chain = 1000*abs({sim.CHAIN_CURRENT})",
                  "set wr_singlescale", "set wr_vecnames",
                  "wrdata step.txt chain"])
    return "\n".join(lines)


def comparator_deck(settings, common):
    """The comparator alone on its own supply, as in the cmp_offset and cmp_speed benches."""
    return f"""* ligain model comparator runs
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.param vsup={{vdd}}

* supply through the bond wire
vsupply vbond 0 {{vsup}}
lbond vbond vbw 1n
rbond vbw vdd 0.2

* reference current and its diode
* The diode stands in for the nbias reference of ligain_dac (nfet_01v8, w 20, l 10, 20 uA).
iiref vdd nbias 20u
riref vdd nbias 1g
ciref vdd nbias 2p
xmdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* enable from a 50 ohm source
ven en_s 0 {{vsup}}
ren en_s en 50

* inn at the rail's level, inp stepped through the reference resistor as in the circuit
vcommon inn 0 {common:.6g}
vdiff step inn pwl({comparator_steps()})
rdrive step inp 7575

xcmp vdd 0 en inp inn out nbias ligain_cmp
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2
"""


def comparator_control():
    # Every point of a DC sweep of the comparator takes gmin stepping, so a coarse sweep finds the
    # threshold and a fine one reads it.
    return f"""set wr_singlescale
set wr_vecnames
op
let half = v(vdd) / 2
set half = $&half
dc vdiff -4m 4m 100u
meas dc coarse when v(out)=$half rise=1
let low = coarse - 150u
let high = coarse + 150u
set low = $&low
set high = $&high
dc vdiff $low $high 3u
wrdata offset.txt v(out) v(vdd)
save v(out) v(vdd)
tran 0.2n {DECISION_END_S:.6g}
wrdata decision.txt v(out) v(vdd)
echo "figure: written 1"
"""


def model_run(settings, parameters_path, supply):
    """Trim with the controller and the model in Icarus, then sweep the temperature."""
    folder = Path(settings["SIGNOFF_DIR"])
    binary = folder / "model.vvp"
    sources = [ROOT / "rtl" / "ligain_ctrl.sv", ROOT / "rtl" / "ligain_model.sv",
               ROOT / "benches" / "model" / "ligain_model_tb.sv"]
    sim.log("compiling the model")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or "sorry" in compiled.stderr:
        raise sim.BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    sim.log("running the model")
    result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameters_path}", f"+supply={supply}"],
                            capture_output=True, text=True, timeout=300)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise sim.BenchError(f"the model stopped: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    return fit.model_output(result.stdout)


def transistor_s21(settings, vdd, code, temperature):
    """S21 at 2.45 GHz of the whole circuit with the code on its trim pins."""
    tag = f"check_{temperature}".replace("-", "m")
    body = sim.circuit(settings, params(vdd, code, search=False)) + PORTS
    control = f"""option temp={temperature}
sp lin 3 2.4g 2.5g
let value = db(s_2_1)[1]
echo "figure: s21 $&value"
"""
    return sim.run(settings, tag, body, control, ["s21"])["s21"]


def fit_timing(folder, values):
    """Comparator offset and decision delay, and the chain current's settling, from the block runs."""
    try:
        offset = fit.read_columns(folder / "offset.txt", ["v-sweep", "v(out)", "v(vdd)"])
        offset_v = fit.comparator_offset(offset["v-sweep"], offset["v(out)"], offset["v(vdd)"][0] / 2)
        wave = fit.read_columns(folder / "decision.txt", ["time", "v(out)", "v(vdd)"])
        half = wave["v(vdd)"][0] / 2
        fall = fit.decision_delay(wave["time"], wave["v(out)"], FALL_S, half, rising=False)
        rise = fit.decision_delay(wave["time"], wave["v(out)"], RISE_S, half, rising=True)
        step = fit.read_columns(folder / "step.txt", ["time", "chain"])
        up = fit.settling(step["time"], step["chain"], STEP_UP_S, STEP_DOWN_S - 0.5e-9, SETTLE_TOLERANCE,
                          FINAL_SPAN_S)
        down = fit.settling(step["time"], step["chain"], STEP_DOWN_S, STEP_END_S, SETTLE_TOLERANCE, FINAL_SPAN_S)
        slope = fit.sense_slope(values)
        timing = fit.timing(offset_v, slope, [up, down], [fall, rise])
    except fit.FitError as error:
        raise sim.BenchError(str(error)) from error

    figures = {"cmp_offset_mv": 1000 * offset_v, "decision_fall_ns": 1e9 * fall, "decision_rise_ns": 1e9 * rise,
               "settle_up_us": 1e6 * up[0], "settle_down_us": 1e6 * down[0]}
    for name, number in figures.items():
        sim.log(f"  {name} = {number:.4g}")
    return timing, figures


def corner_name(settings):
    return Path(settings["SIGNOFF_DIR"]).name


def body():
    settings = sim.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    reference_ma = NOMINAL_MA / len(STAGES)
    currents = [scale * reference_ma * 1e-3 for scale in DEVICE_SCALES]

    sim.log("block runs: bias loop and chain over code and temperature, gain device, feedback resistors")
    values = sim.run(settings, "blocks", block_deck(settings), block_control(vdd, currents), ["rail_v"])

    sim.log(f"comparator alone with its inputs at the rail's {values['rail_v']:.4f} V: offset and decisions")
    sim.run(settings, "comparator", comparator_deck(settings, values["rail_v"]), comparator_control(), ["written"])

    sim.log("fitting the model")
    try:
        parameters, residual = fit.parameters(values, FIT_CODES, FIT_TEMPERATURES, len(DEVICE_SCALES), reference_ma)
    except fit.FitError as error:
        raise sim.BenchError(str(error)) from error
    timing, timing_figures = fit_timing(folder, values)
    parameters.update(timing)
    parameters_path = folder / "parameters.txt"
    title = f"ligain model parameters at {corner_name(settings)}, fitted by benches/model.py"
    fit.write_parameters(parameters_path, parameters, title=title)
    for name, number in parameters.items():
        sim.log(f"  {name} = {number:.6g}")
    sim.log(f"largest S21 residual over the grid: {residual:.3f} dB")

    code, trim_current, sweep = model_run(settings, parameters_path, vdd)
    sim.log(f"model trimmed to code {code} ({trim_current:.4f} mA at 27 C and 1.8 V)")
    (folder / "sweep.csv").write_text("temperature_c,current_ma,s21_db\n" + "".join(
        f"{t},{current:.6f},{s21:.6f}\n" for t, (current, s21) in sorted(sweep.items())))

    errors = {}
    for temperature in CHECK_TEMPERATURES:
        if temperature not in sweep:
            raise sim.BenchError(f"the model's sweep has no point at {temperature} C")
        sim.log(f"transistors at code {code} and {temperature} C")
        measured = transistor_s21(settings, vdd, code, temperature)
        errors[temperature] = sweep[temperature][1] - measured
        sim.log(f"  model {sweep[temperature][1]:.3f} dB, transistors {measured:.3f} dB")

    lowest = min(sweep, key=lambda t: sweep[t][1])
    figures = {"s21_error_db": max(abs(e) for e in errors.values()), "s21_min_db": sweep[lowest][1],
               "s21_min_temp": lowest, "trim_code": code, "trim_current_ma": trim_current,
               "fit_residual_db": residual, **timing, **timing_figures}
    for temperature, error in errors.items():
        figures[f"error_{temperature}_db".replace("-", "m")] = error
    return figures


if __name__ == "__main__":
    sim.main(body)
