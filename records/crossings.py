# ligain crossings record

import argparse
import tomllib

import common

CONFIG = "records/ligain_crossings.toml"
OUT = common.BUILD / "crossings"
SPREAD_DB = 4.0


def configuration():
    return tomllib.loads((common.ROOT / CONFIG).read_text())


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def corner_text(corner):
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, R and C {corner['res']}"


def document():
    config = configuration()
    corners = [corner["name"] for corner in config["corner"]]
    values = {(row["row"], row["where"]): row["value"] for row in common.values(OUT)}
    verdicts = common.status(OUT)
    stamp = common.stamp_of(OUT)

    text = [
        "# Crossings",
        "",
        "The locked rows hold at tt, slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 125 C, low R "
        "and C). The specification's ranges also allow the crossings below, at which each block's shortest "
        "bench runs once, outside CI. A block that stops working or misses a row at a crossing is listed under "
        "Misses, with the row of the project's own that would hold the case.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
        *[f"| {corner['name']} | {corner_text(corner)} |" for corner in config["corner"]],
        "",
        f"The figures come from {common.run_name(stamp)}, on the schematic (transistors with estimated wire "
        "loads). You can renew them with `make crossings`. A limit is the locked row's where one covers the "
        "figure, and otherwise the block's design target from the architecture's budgets.",
        "",
        "## Results",
        "",
        "| Bench | Row | Limit | " + " | ".join(corners) + " | Status |",
        "|---|---|---|" + "---|" * len(corners) + "---|",
    ]
    misses = []
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in corners:
            value = values.get((row["name"], corner))
            cells.append("no figure" if value is None else f"{value:.4g}")
            if value is None:
                misses.append(f"{bench} gave no figure for {row['name']} at {corner}")
        verdict = verdicts.get(row["about"], {})
        state = verdict.get("Status", "no status")
        unit = f" {row['unit']}" if "unit" in row else ""
        about = row["about"].replace("|", "\\|")
        text.append(f"| {bench} | {about} | {limit(row)}{unit} | " + " | ".join(cells) + f" | {state} |")
        if not state.startswith("met"):
            where = verdict.get("Where", "no corner")
            misses.append(f"{row['about']}: {state}, worst {verdict.get('Worst', 'none')}{unit} at {where}. "
                          f"The case can be held by a row of the project's own on {bench} in a configuration "
                          f"with the corner {where} alone.")
    s21 = [values[("rf_s21", corner)] for corner in corners if ("rf_s21", corner) in values]
    if s21:
        spread = max(s21) - min(s21)
        held = "within" if spread <= SPREAD_DB else "over"
        text += ["", f"S21 of the chain block runs from {min(s21):.2f} to {max(s21):.2f} dB over the crossings, a "
                     f"spread of {spread:.2f} dB, {held} the specification's {SPREAD_DB:g} dB, which applies at the "
                     "crossings as at the corners. The sizing search holds the two crossed-passive points beside "
                     "the nine of the locked corners."]
        if spread > SPREAD_DB:
            misses.append(f"S21 of the chain block spreads {spread:.2f} dB over the crossings, over "
                          f"{SPREAD_DB:g} dB.")
    text += ["", "## Misses", ""]
    if misses:
        text += [f"- {miss}" for miss in misses]
        text += ["", "The notes on design failures give the cause of each miss found so far, and whether it lies in "
                     "the block or in its bench."]
    else:
        text.append("Every row is met at every crossing.")
    if stamp["exit"] != 0:
        text += ["", f"signoff sim ended with exit code {stamp['exit']}; its output is in "
                     f"{(OUT / 'sim.log').relative_to(common.ROOT)}."]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="block benches at the crossings")
    parser.add_argument("--write-only", action="store_true", help="write the document from the last run")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    options = parser.parse_args()

    if not options.write_only:
        config = configuration()
        benches = [bench["name"] for bench in config["bench"]]
        corners = ",".join(corner["name"] for corner in config["corner"])
        common.log(f"{len(benches)} benches at {corners}")
        common.simulate([CONFIG, *benches, "--corner", corners, "-j", str(options.jobs)], OUT)
    common.write("doc/crossings.md", "records/crossings.py", document())


if __name__ == "__main__":
    common.run(main)
