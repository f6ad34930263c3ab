# ligain supply ripple bench

import numpy as np

import ligain_sim as sim
from trimmed import params

# the bias point that the tester trims near, held on the pins
CODE = 16

# RF ports as plain 50 ohm loads, so that the supply is the only AC source
LOADS = """
rport1 rfin 0 50
rport2 rfout 0 50
"""
LOW = (1e4, 1e8)
BAND = (2.4e9, 2.5e9)
CENTER = 2.45e9


def read_table(path):
    """Frequency and complex columns of a wrdata file, which writes each vector as its frequency, re and im."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] % 3 or data.shape[0] < 2:
        raise sim.BenchError(f"garbled table {path}")
    frequency = data[:, 0]
    columns = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(data.shape[1] // 3)]
    return frequency, columns


def worst_in(frequency, ratio, low, high):
    """Highest level of a transfer in dB between two frequencies, ends included, and where it lies."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any():
        raise sim.BenchError(f"no point between {low:g} and {high:g} Hz")
    level = sim.db(ratio[inside])
    return float(level.max()), float(frequency[inside][level.argmax()])


def at(frequency, ratio, where):
    index = int(np.argmin(abs(frequency - where)))
    if abs(frequency[index] - where) > 1e-3 * where:
        raise sim.BenchError(f"no point at {where:g} Hz")
    return float(sim.db(ratio[index]))


def sweep(settings, vdd, name, control_lines):
    deck = sim.circuit(settings, params(vdd, CODE, search=False)) + LOADS + "\n.param ripple=1\n"
    control = "\n".join(["save v(vbond) v(xdut.rail) v(vss_rf) v(rfout)", *control_lines,
                         f"wrdata {name}.txt v(vbond) v(xdut.rail)-v(vss_rf) v(rfout)",
                         'echo "figure: written 1"'])
    sim.run(settings, name, deck, control, ["written"])
    frequency, (supply, rail, out) = read_table(f"{settings['SIGNOFF_DIR']}/{name}.txt")
    if not np.all(abs(supply) > 0):
        raise sim.BenchError("the supply ripple is zero somewhere")
    return frequency, rail / supply, out / supply


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    sim.log(f"supply ripple from 10 kHz to 100 MHz at code {CODE}")
    frequency, rail, _ = sweep(settings, vdd, "low", ["ac dec 20 10k 100meg"])
    rail_worst, rail_where = worst_in(frequency, rail, *LOW)
    figures = {"rail_rejection_10k_db": -at(frequency, rail, 1e4), "rail_rejection_1meg_db": -at(frequency, rail, 1e6),
               "rail_rejection_db": -rail_worst, "rail_worst_mhz": rail_where / 1e6}
    sim.log(f"rail: {figures['rail_rejection_10k_db']:.1f} dB of rejection at 10 kHz, {-rail_worst:.1f} dB at worst "
            f"({rail_where / 1e6:.3g} MHz)")

    sim.log("supply ripple across 2.4 to 2.5 GHz")
    frequency, rail, out = sweep(settings, vdd, "band", ["ac lin 11 2.4g 2.5g"])
    out_worst, out_where = worst_in(frequency, out, *BAND)
    figures.update({"rfout_ripple_db": out_worst, "rfout_worst_ghz": out_where / 1e9,
                    "rfout_ripple_center_db": at(frequency, out, CENTER),
                    "rail_ripple_band_db": worst_in(frequency, rail, *BAND)[0]})
    sim.log(f"rfout: {out_worst:.1f} dB at worst ({out_where / 1e9:.3g} GHz)")
    return figures


if __name__ == "__main__":
    sim.main(body)
