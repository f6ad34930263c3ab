# ligain package ground sweep

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import ligain_sim as sim
from touchstone import subfolder
from trimmed import PORTS, params, search

GROUND_NH = (0.0, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0)
CENTER = 2.45e9
BAND = (2.4e9, 2.5e9)
GAIN_FLOOR_DB = 12.0
WORKERS = 2


def label(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def figures(network):
    """Lowest K and highest |delta| over the sweep, S21 at the centre and the worst S11 in the band."""
    k, delta = sim.rollett(network)
    centre = int(np.argmin(abs(network.f - CENTER)))
    if abs(network.f[centre] - CENTER) > 1e6:
        raise sim.BenchError(f"no point at {CENTER:g} Hz")
    band = sim.band(network, *BAND)
    return {"k_min": float(k.min()), "delta_max": float(delta.max()),
            "s21_db": float(network.s_db[centre, 1, 0]), "s11_db": float(band.s_db[:, 0, 0].max())}


def two_port(settings, name, vdd, code, extra=""):
    """The whole circuit's S-parameters from 0.1 to 10 GHz in 50 MHz steps, with 2.4, 2.45 and 2.5 GHz on the grid."""
    deck = sim.circuit(settings, params(vdd, code, search=False)) + PORTS + extra
    control = f"""sp lin 199 0.1g 10g
let Rbase = 50
wrs2p {name}.s2p
echo "figure: written 1"
"""
    sim.run(settings, name, deck, control, ["written"])
    return figures(sim.read_touchstone(f"{settings['SIGNOFF_DIR']}/{name}.s2p"))


def last_passing(values, results):
    """The last value, in sweep order, before the first that loses K above 1 or S21 at the floor; None if the
    first fails."""
    passing = None
    for value in values:
        result = results[value]
        if result["k_min"] <= 1 or result["s21_db"] < GAIN_FLOOR_DB:
            break
        passing = value
    return passing


def sweep(settings, vdd, code, values, extra):
    """Run one two-port a value, WORKERS at a time, each in a folder of its own."""
    def one(value):
        name = f"point_{label(value)}"
        return value, two_port(subfolder(settings, name), name, vdd, code, extra(value))

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, values))


def report(settings, vdd, code, values, extra, prefix, unit, limit):
    """Sweep, log and print every value's figures, and the last value before the first that fails as the
    limit, with a flag that says whether the sweep ended before anything failed."""
    results = sweep(settings, vdd, code, values, extra)
    printed = {"trim_code": code}
    for value in values:
        result = results[value]
        sim.log(f"{prefix} {value:g} {unit}: K {result['k_min']:.3f}, |delta| {result['delta_max']:.4f}, "
                f"S21 {result['s21_db']:.2f} dB, S11 {result['s11_db']:.2f} dB")
        for key, number in result.items():
            printed[f"{prefix}_{label(value)}_{key}"] = number
    last = last_passing(values, results)
    if last is None:
        raise sim.BenchError(f"K or S21 fails already at the first {prefix} value, {values[0]:g} {unit}")
    printed[f"{prefix}_{limit}_{unit}"] = last
    printed[f"{prefix}_{limit}_is_sweep_end"] = 1 if last == values[-1] else 0
    return printed


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])

    sim.log("search at 27 C and 1.8 V with the package's 0.2 nH")
    code, _ = search(settings)
    sim.log(f"search found code {code}")

    return report(settings, vdd, code, GROUND_NH, lambda value: f"\n.param lground={value}n\n", "ground", "nh",
                  "limit")


if __name__ == "__main__":
    sim.main(body)
