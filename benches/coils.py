# ligain coil self-resonance sweep

import re
from pathlib import Path

import ligain_sim as sim
from ground import report
from trimmed import search

# Self-resonance of every coil, from none (the cell as drawn) down to 4 GHz
RESONANCE_GHZ = (1000.0, 40.0, 30.0, 20.0, 15.0, 12.0, 10.0, 8.0, 6.0, 5.0, 4.0)


def wound(netlist, folder):
    """A copy of the netlist whose ligain_ind carries a winding capacitance that resonates its coil at coil_srf."""
    text = Path(netlist).read_text()
    winding = "cwinding p n {1/(4*9.869604401*coil_srf*coil_srf*ind)}\n"
    text, count = re.subn(r"^(\.ends\s+ligain_ind\b)", winding + r"\1", text, flags=re.M | re.I)
    if count != 1:
        raise sim.BenchError(f"{netlist} holds {count} ends of ligain_ind, not one")
    copy = Path(folder) / "wound.spice"
    copy.write_text(text)
    return str(copy)


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])

    sim.log("search at 27 C and 1.8 V, coils as drawn")
    code, _ = search(settings)
    sim.log(f"search found code {code}")

    # The sweep runs down in frequency, so the last value that passes is the lowest self-resonance that holds
    settings = dict(settings, SIGNOFF_NETLIST=wound(settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"]))
    return report(settings, vdd, code, RESONANCE_GHZ, lambda value: f"\n.param coil_srf={value}g\n", "srf", "ghz",
                  "lowest")


if __name__ == "__main__":
    sim.main(body)
