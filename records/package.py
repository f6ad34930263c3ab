# ligain package ground and coil self-resonance records

import argparse
import re

import common

CONFIG = "records/ligain_datasheet.toml"
SWEEPS = {
    "ground": {
        "out": common.BUILD / "ground",
        "doc": "doc/ground.md",
        "prefix": "ground",
        "limit": "ground_limit_nh",
        "corners": ("tt", "slow", "fast"),
    },
    "coils": {
        "out": common.BUILD / "coils",
        "doc": "doc/coils.md",
        "prefix": "srf",
        "limit": "srf_lowest_ghz",
        "corners": ("tt",),
    },
}
KEYS = ("k_min", "delta_max", "s21_db", "s11_db")
S11_LIMIT_DB = -7.0


def points(figures, prefix):
    """Swept values and their figures, in the order the bench printed them."""
    found = {}
    for name, value in figures.items():
        if not name.startswith(prefix + "_") or not name.endswith(KEYS):
            continue
        rest = name[len(prefix) + 1:]
        key = next(key for key in KEYS if rest.endswith("_" + key))
        swept = float(rest[:-len(key) - 1].replace("p", ".").replace("m", "-"))
        found.setdefault(swept, {})[key] = value
    incomplete = [swept for swept, row in found.items() if set(row) != set(KEYS)]
    if not found or incomplete:
        raise common.RecordError(f"the bench printed no complete {prefix} sweep")
    return found


def table(found, heading):
    lines = [f"| {heading} | Lowest K | Highest \\|delta\\| | S21 at 2.45 GHz (dB) | Worst S11, 2.4 to 2.5 GHz (dB) |",
             "|---|---|---|---|---|"]
    for swept, row in found.items():
        lines.append(f"| {swept:g} | {row['k_min']:.3f} | {row['delta_max']:.4f} | {row['s21_db']:.2f} | "
                     f"{row['s11_db']:.2f} |")
    return lines


CORNER_NAMES = {"tt": "tt (1.8 V, 27 C)", "slow": "slow (ss, 1.62 V, -40 C, high R and C)",
                "fast": "fast (ff, 1.98 V, 125 C, low R and C)"}


def ground_page(stamp, by_corner):
    sections = []
    for corner, figures in by_corner.items():
        found = points(figures, "ground")
        limit = figures["ground_limit_nh"]
        end = figures["ground_limit_is_sweep_end"] == 1
        verdict = (f"K stays above 1 and S21 at least 12 dB over the whole sweep, up to {limit:g} nH." if end else
                   f"K stays above 1 and S21 at least 12 dB up to {limit:g} nH of package ground, the largest value "
                   "swept before the first that fails.")
        sections += [f"## {CORNER_NAMES[corner]}", "", f"Trim code {figures['trim_code']:.0f}.", "",
                     *table(found, "Ground inductance (nH)"), "", verdict, ""]
    return "\n".join([
        "# Package ground",
        "",
        "The part's two grounds, vss (bias, trim and decoupling) and vss_rf (the gain stages and the RF returns), "
        "each return to the board through the package. Every bench models each return as 0.2 nH and 0.05 ohm "
        "(several downbonds to an exposed paddle), with the RF ports, the supply and the reference on board ground. "
        "This record trims the part at each corner with those grounds, then holds the trimmed code on the pins and "
        "sweeps the inductance of both grounds together with each resistance kept at 0.05 ohm, so that you can see "
        "how much ground your package may have.",
        "",
        f"The figures come from {common.run_name(stamp)}, with every drawn block (all but the "
        "coils) as Magic extracts it and the coils as lumped models. K and |delta| are taken from 0.1 to 10 GHz in "
        "50 MHz steps. You can renew the record with `make ground`.",
        "",
        *sections,
    ]).rstrip("\n") + "\n"


def coil_values():
    """Each coil of the RF chain and its inductance in nH, from the cell."""
    text = (common.ROOT / "cells" / "ligain_rf.spice").read_text()
    found = re.findall(r"^(x\w+)\s+\S+\s+\S+\s+ligain_ind\s+ind=([\d.]+)n", text, re.M)
    if not found:
        raise common.RecordError("cells/ligain_rf.spice holds no ligain_ind instance")
    return [(name, float(value)) for name, value in found]


COIL_ROLES = {"xlin": "input match, shunt to the gate bias", "xl1": "stage 1 load", "xl2": "stage 2 load and output match"}


def coils_page(stamp, figures):
    found = points(figures, "srf")
    lowest = figures["srf_lowest_ghz"]
    end = figures["srf_lowest_is_sweep_end"] == 1
    verdict = (f"K stays above 1 and S21 at least 12 dB over the whole sweep, down to a self-resonance of {lowest:g} "
               "GHz." if end else
               f"K stays above 1 and S21 at least 12 dB down to a self-resonance of {lowest:g} GHz, the lowest value "
               "swept before the first that fails, so every coil must resonate above that.")
    matched = None
    for swept, row in found.items():
        if row["s11_db"] >= S11_LIMIT_DB:
            break
        matched = swept
    if matched is None:
        raise common.RecordError("S11 misses already with coils that have no self-resonance in the sweep")
    verdict += (f" S11 stays below {S11_LIMIT_DB:g} dB down to {matched:g} GHz, so for the input match every coil "
                f"must resonate at {matched:g} GHz or above.")
    coils = ["| Coil | Role | Inductance (nH) | Q at 2.45 GHz |", "|---|---|---|---|"]
    coils += [f"| {name} | {COIL_ROLES.get(name, '')} | {value:g} | 10 |" for name, value in coil_values()]
    return "\n".join([
        "# Coil self-resonance",
        "",
        "The coils are lumped models (ligain_ind) with no winding capacitance. This record adds a capacitance "
        "across every coil that resonates it at the self-resonant frequency in the first column, trims the part "
        "at tt with the coils as drawn, holds the trimmed code on the pins, and reads stability and gain. The row "
        "at 1000 GHz stands for coils without self-resonance.",
        "",
        f"The figures come from {common.run_name(stamp)}, with every drawn block (all but the "
        f"coils) as Magic extracts it and the coils as lumped models, at tt (1.8 V, 27 C), trim code {figures['trim_code']:.0f}, with the "
        "package ground of 0.2 nH. You can renew the record with `make coils`.",
        "",
        *coils,
        "",
        "Each coil's series metal is the kit's met5 resistor at 1 ohm per nH (tt, 27 C), and a parallel resistor "
        "brings its Q to 10 at 2.45 GHz.",
        "",
        *table(found, "Self-resonance of every coil (GHz)"),
        "",
        verdict,
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="package ground sweep at tt, slow and fast, or coil self-resonance "
                                                 "sweep at tt")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--write-only", action="store_true", help="write the page from the last run")
    options = parser.parse_args()
    sweep = SWEEPS[options.sweep]

    if not options.write_only:
        corners = sweep["corners"]
        stamp = common.simulate([CONFIG, options.sweep, "--corner", ",".join(corners), "-j", str(len(corners))],
                                sweep["out"])
        if stamp["exit"] != 0:
            raise common.RecordError(f"signoff sim ended with exit code {stamp['exit']}; see {sweep['out']}/sim.log")
    stamp = common.stamp_of(sweep["out"])
    by_corner = {}
    for corner in sweep["corners"]:
        log = sweep["out"] / "spec" / options.sweep / corner / "command.log"
        figures = common.printed(log)
        if sweep["limit"] not in figures:
            raise common.RecordError(f"{log} has no {sweep['limit']}")
        by_corner[corner] = figures
    page = ground_page(stamp, by_corner) if options.sweep == "ground" else coils_page(stamp, by_corner["tt"])
    common.write(sweep["doc"], "records/package.py", page)


if __name__ == "__main__":
    common.run(main)
