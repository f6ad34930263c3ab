# ligain touchstone bench

import csv
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import ligain_sim as sim
import startup
from trimmed import PORTS, STAGES, params, search, stage_currents

CENTER = 2.45e9
BAND = (2.4e9, 2.5e9)
Z0 = 50.0
CODES = 32
# The sweep's current at the trimmed code may differ from the operating point's by this much.
SWEEP_AGREEMENT_PCT = 0.05
RAIL_STEP_S = 5e-9


def subfolder(settings, name):
    """Settings for a run in a folder of its own, so that parallel runs never share .spiceinit."""
    folder = Path(settings["SIGNOFF_DIR"]) / name
    folder.mkdir(exist_ok=True)
    return dict(settings, SIGNOFF_DIR=str(folder))


def read_columns(path, names):
    """Columns of an ngspice wrdata file with one scale and vector names, as arrays by name."""
    path = Path(path)
    if not path.exists():
        raise sim.BenchError(f"missing {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise sim.BenchError(f"garbled {path}: no data")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise sim.BenchError(f"garbled {path}: line {number} has {len(fields)} fields for {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise sim.BenchError(f"garbled {path}: line {number}: {error}") from error
    table = np.array(rows)
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise sim.BenchError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def write_csv(path, columns, formats):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in zip(*columns.values()):
            writer.writerow([format(value, spec) for value, spec in zip(row, formats)])
    sim.log(f"wrote {Path(path).name}")


def frequency_index(network, frequency):
    """Index of the network's point at the frequency, within 0.01%."""
    index = int(abs(network.f - frequency).argmin())
    if abs(network.f[index] - frequency) > 1e-4 * frequency:
        raise sim.BenchError(f"no point at {frequency:g} Hz")
    return index


def port_impedance(network, port, frequency):
    """Impedance into one port at the frequency, with the other port in its own Z0."""
    index = frequency_index(network, frequency)
    reflection = complex(network.s[index, port, port])
    if abs(1 - reflection) < 1e-9:
        raise sim.BenchError(f"port {port + 1} is an open circuit at {frequency:g} Hz")
    z0 = complex(network.z0[index, port]).real
    return z0 * (1 + reflection) / (1 - reflection)


def measure(network):
    """Band figures, the gain peak and the port impedances of a two-port."""
    inside = sim.band(network, *BAND)
    center = frequency_index(network, CENTER)
    peak = int(np.abs(network.s[:, 1, 0]).argmax())
    figures = {"s11_db": float(inside.s_db[:, 0, 0].max()), "s22_db": float(inside.s_db[:, 1, 1].max()),
               "s21_db": float(network.s_db[center, 1, 0]), "peak_ghz": network.f[peak] / 1e9,
               "peak_s21_db": float(network.s_db[peak, 1, 0])}
    for port, name in enumerate(("zin", "zout")):
        impedance = port_impedance(network, port, CENTER)
        figures[f"{name}_re_ohm"] = impedance.real
        figures[f"{name}_im_ohm"] = impedance.imag
    return figures


def touchstone(settings, vsup, code, path):
    """The whole circuit from 0.5 to 5 GHz in 10 MHz steps, at the corner's supply and temperature."""
    body = sim.circuit(settings, params(vsup, code, search=False)) + PORTS
    control = f"""sp lin 451 0.5g 5g
let Rbase = {Z0:g}
wrs2p {path}
echo "figure: written 1"
"""
    sim.run(settings, "touchstone", body, control, ["written"])


def code_sweep(settings, vsup):
    """Chain current at every code in one DC sweep. The trim pins' sources follow one swept source,
    because a deck with the logic can run only one analysis."""
    text = sim.circuit(settings, params(vsup, 0, search=False))
    for bit in range(5):
        line = f"vtrim{bit} trim{bit}_s 0 {{b{bit}*vsup}}"
        if text.count(line) != 1:
            raise sim.BenchError(f"the harness has no line '{line}'")
        level = f"floor(v(code)/{2 ** bit})-2*floor(v(code)/{2 ** (bit + 1)})"
        text = text.replace(line, f"btrim{bit} trim{bit}_s 0 v={vsup}*({level})")

    # Allow more analog and event alternations than the default 10. At slow, gmin stepping swings the
    # comparator's bridge input through mid-rail on the way to a point, and the default limit stops the sweep.
    # Step half a code off the integers, so that floor() never sits on an edge.
    control = ["option maxopalter=100", f"save all {' '.join(sim.COIL_VECTORS)}", f"dc vcode 0.5 {CODES - 0.5} 1"]
    for index, vector in enumerate(STAGES, 1):
        control.append(f"let stage{index} = 1000*abs({vector})")
    # the chain's whole current, through the three coils as the operating point reads it: the input coil carries
    # the stage-1 feedback resistor's current
    control.append(f"let chain = 1000*abs({sim.CHAIN_CURRENT})")
    control += ["let pin4 = v(xdut.c4)", "let pin3 = v(xdut.c3)", "let pin2 = v(xdut.c2)", "let pin1 = v(xdut.c1)",
                "let pin0 = v(xdut.c0)", "set wr_singlescale", "set wr_vecnames",
                "wrdata codes.txt chain stage1 stage2 pin4 pin3 pin2 pin1 pin0",
                "let points = length(stage1)", 'echo "figure: points $&points"']
    values = sim.run(settings, "codes", text + "\nvcode code 0 0\n" + PORTS, "\n".join(control), ["points"])
    if values["points"] != CODES:
        raise sim.BenchError(f"the code sweep has {values['points']:g} points")

    columns = read_columns(Path(settings["SIGNOFF_DIR"]) / "codes.txt",
                           ["chain", "stage1", "stage2", "pin4", "pin3", "pin2", "pin1", "pin0"])
    for code in range(CODES):
        levels = [columns[f"pin{bit}"][code] for bit in (4, 3, 2, 1, 0)]
        seen = sim.code_from_levels(levels, vsup)
        if seen != code:
            raise sim.BenchError(f"the DAC pins read code {seen} at sweep point {code}")
    return columns["chain"], columns["stage1"], columns["stage2"]


def rail_start(settings, vsup, code):
    """Rail from a cold start at the code, as the startup bench runs it, resampled every 5 ns."""
    figures, times, rail = startup.code_figures(settings, vsup, code)
    grid = np.arange(0, times[-1] + RAIL_STEP_S / 2, RAIL_STEP_S)
    return figures, grid, np.interp(grid, times, rail)


def body():
    settings = sim.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise sim.BenchError("not set: SIGNOFF_CORNER")
    s2p = folder / f"ligain_{corner}.s2p"
    vdd = float(settings["SIGNOFF_VDD"])
    figures = {}

    # Search and sweep the codes side by side
    sim.log("search at 27 C and 1.8 V, and every code in a DC sweep, in parallel")
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.submit(search, subfolder(settings, "search"))
        swept = pool.submit(code_sweep, subfolder(settings, "codes"), vdd)
        code, search_us = found.result()
        chain, stage1, stage2 = swept.result()
    sim.log(f"search found code {code}")
    write_csv(folder / "codes.csv", {"code": range(CODES), "chain_ma": chain, "stage1_ma": stage1,
                                     "stage2_ma": stage2}, ["d", ".6f", ".6f", ".6f"])
    figures.update(trim_code=code, search_us=search_us, chain_ma=chain[code], chain_code0_ma=chain[0],
                   chain_code31_ma=chain[-1])

    # Measure the part at the code found
    sim.log(f"code {code} at {vdd} V and {settings['SIGNOFF_TEMP']} C: S-parameters, start-up and a check point")
    with ThreadPoolExecutor(max_workers=3) as pool:
        written = pool.submit(touchstone, subfolder(settings, "touchstone"), vdd, code, s2p)
        started = pool.submit(rail_start, subfolder(settings, "startup"), vdd, code)
        checked = pool.submit(stage_currents, subfolder(settings, "check"), "check", vdd, code)
        written.result()
        start_figures, times, rail = started.result()
        operating_ma, _ = checked.result()
    figures.update(measure(sim.read_touchstone(s2p)))
    write_csv(folder / "startup.csv", {"time_us": times * 1e6, "rail_v": rail}, [".4f", ".6f"])
    figures.update(settle_us=start_figures["settle_us"], rail_v=start_figures["rail_v"])

    # Check the sweep against the operating point
    figures["sweep_error_pct"] = 100 * (chain[code] - operating_ma) / operating_ma
    if abs(figures["sweep_error_pct"]) > SWEEP_AGREEMENT_PCT:
        raise sim.BenchError(f"the sweep gives {chain[code]:.4f} mA at code {code} and the operating point "
                             f"{operating_ma:.4f} mA")
    return figures


if __name__ == "__main__":
    sim.main(body)
