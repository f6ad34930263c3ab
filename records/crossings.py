# ligain crossings record

import argparse
import tomllib

import common

CONFIG = "records/ligain_crossings.toml"
WHOLE_CONFIG = "records/ligain_crossings_trimmed.toml"
CORNERS = "records/ligain_crossings.corners.toml"
LOCKED = "signoff/ligain.toml"
OUT = common.BUILD / "crossings"
WHOLE_OUT = common.BUILD / "crossings_trimmed"
BENCH = "trimmed"
SPREAD_DB = 4.0
EXTRACTED = ", extracted by Magic"
HEADINGS = {"s21": "S21", "s11": "S11", "current": "Chain current"}


def load(path):
    return tomllib.loads((common.ROOT / path).read_text())


def corners():
    return load(CORNERS)["corner"]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def corner_text(corner):
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, R and C {corner['res']}"


def bench_of(config, name):
    return next((bench for bench in config.get("bench", []) if bench["name"] == name), None)


def circuit_differences(whole, locked):
    """Parts of the whole-circuit configuration that would simulate another circuit than the locked rows do."""
    parts = {
        "[library]": (whole.get("library"), locked.get("library")),
        "[[cell]]": ({cell["name"]: cell for cell in whole.get("cell", [])},
                     {cell["name"]: cell for cell in locked.get("cell", [])}),
        "[spice]": (whole.get("spice"), locked.get("spice")),
        f"bench {BENCH}": (bench_of(whole, BENCH), bench_of(locked, BENCH)),
    }
    return [name for name, (mine, theirs) in parts.items() if not mine or mine != theirs]


def temperatures(config):
    """The temperatures of the whole-circuit rows, which must all be the same."""
    found = {tuple(row.get("at", {}).get("temp", [])) for row in config["spec"]}
    if len(found) != 1 or not next(iter(found)):
        raise common.RecordError(f"the rows of {WHOLE_CONFIG} need one and the same list of temperatures")
    return [float(temp) for temp in next(iter(found))]


def point_of(where, names):
    """Crossing and temperature of a figure, from signoff's place such as 'ss_hot_low_rc temp=-40'."""
    words = where.split()
    if len(words) != 2 or words[0] not in names or not words[1].startswith("temp="):
        raise common.RecordError(f"unexpected place of a whole-circuit figure: {where}")
    try:
        return words[0], float(words[1].removeprefix("temp="))
    except ValueError as error:
        raise common.RecordError(f"unexpected temperature in {where}") from error


def figures_of(rows, name, names):
    """One row's values, keyed by crossing and temperature."""
    found = {}
    for row in rows:
        if row["row"] != name:
            continue
        point = point_of(row["where"], names)
        if point in found:
            raise common.RecordError(f"{name} has two values at {row['where']}")
        found[point] = row["value"]
    return found


def spread(found, points):
    """Lowest and highest value with their points, the spread, and the points that gave no value."""
    present = sorted((found[point], point) for point in points if point in found)
    result = {"missing": [point for point in points if point not in found], "count": len(present),
              "least": None, "greatest": None, "spread": None}
    if len(present) >= 2:
        result.update(least=present[0], greatest=present[-1], spread=present[-1][0] - present[0][0])
    return result


def words(items):
    """A list in running text: a, b and c."""
    items = [str(item) for item in items]
    return " and ".join(filter(None, [", ".join(items[:-1]), *items[-1:]]))


def place(point):
    return f"{point[0]} at {point[1]:g} C"


def extracted_in(out):
    """Cells that every run of the trimmed bench simulated as extracted by Magic, from its cells.spice."""
    runs = sorted((out / "spec" / BENCH).glob("*/cells.spice"))
    if not runs:
        return set()
    sets = []
    for path in runs:
        lines = path.read_text().splitlines()
        sets.append({line[2:-len(EXTRACTED)] for line in lines if line.startswith("* ") and line.endswith(EXTRACTED)})
    return set.intersection(*sets)


def whole_circuit(config, crossings, rows, verdicts, stamp, extracted):
    """The whole-circuit section of the page and its misses."""
    names = [corner["name"] for corner in crossings]
    temps = temperatures(config)
    points = [(name, temp) for name in names for temp in temps]
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    plain = [cell for cell in config["library"]["cells"] if cell not in drawn]
    if any(cell.startswith("sky130_") for cell in (bench_of(config, BENCH) or {}).get("cell", [])):
        plain.append("the kit's standard cells")
    specs = config["spec"]
    found = {row["name"]: figures_of(rows, row["name"], names) for row in specs}
    misses = []

    # figures at each point
    text = [
        "## Whole circuit after trim",
        "",
        f"The bench {BENCH} runs the whole circuit as the locked rows s21, s11 and current do. It searches for "
        "the trim code at 27 C and 1.8 V, and then measures at the crossing's process, supply and passives at "
        f"{words(f'{temp:g}' for temp in temps)} C. These are extracted-blocks "
        f"figures. The drawn blocks ({', '.join(drawn)}) are simulated as Magic extracts them with their wiring "
        f"capacitance, as the locked rows simulate them, and {words(plain)} run from "
        "their schematics. signoff marks the rows \"on the schematic\" because of those last cells, which have "
        "no layout.",
        "",
        f"The figures come from {common.run_name(stamp)}.",
        "",
        "| Crossing | Temperature | " + " | ".join(f"{HEADINGS.get(row['name'], row['name'])} ({row['unit']})"
                                              for row in specs) + " |",
        "|---|---|" + "---|" * len(specs),
    ]
    for point in points:
        cells = [f"{found[row['name']][point]:.4g}" if point in found[row["name"]] else "no figure" for row in specs]
        text.append(f"| {point[0]} | {point[1]:g} C | " + " | ".join(cells) + " |")
    for row in specs:
        absent = [point for point in points if point not in found[row["name"]]]
        if absent:
            misses.append(f"{BENCH} gave no {row['name']} figure in {words(place(point) for point in absent)}.")

    # rows and their status
    text += ["", "| Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|"]
    for row in specs:
        verdict = verdicts.get(row["about"], {})
        state = verdict.get("Status", "no status")
        unit = f" {row['unit']}" if "unit" in row else ""
        worst = verdict.get("Worst") or "none"
        where = verdict.get("Where") or "no point"
        about = row["about"].replace("|", "\\|")
        text.append(f"| {about} | {limit(row)}{unit} | {worst} | {where} | {state} |")
        if not state.startswith("met"):
            misses.append(f"{row['about']}: {state}, worst {worst}{unit} at {where}.")

    # check the blocks were extracted
    missing_blocks = [cell for cell in drawn if cell not in extracted]
    if missing_blocks:
        misses.append(f"The runs of {BENCH} did not all simulate {words(missing_blocks)} as extracted, so the "
                      "whole-circuit figures are not those of the drawn blocks.")

    # spread of S21
    s21 = spread(found.get("s21", {}), points)
    if s21["spread"] is None:
        text += ["", f"S21 of the whole circuit gave {s21['count']} of {len(points)} figures, too few for a spread."]
        misses.append(f"Only {s21['count']} of {len(points)} points gave an S21 of the whole circuit, too few for a "
                      "spread.")
    elif s21["missing"]:
        text += ["", f"S21 of the whole circuit runs from {s21['least'][0]:.2f} dB ({place(s21['least'][1])}) to "
                     f"{s21['greatest'][0]:.2f} dB ({place(s21['greatest'][1])}) over the {s21['count']} of "
                     f"{len(points)} points that gave a figure. The spread over the crossings is not established, "
                     "because the missing points could widen it."]
        misses.append(f"S21 of the whole circuit has no figure in "
                      f"{words(place(point) for point in s21['missing'])}, so its spread is not established.")
    else:
        held = "within" if s21["spread"] <= SPREAD_DB else "over"
        text += ["", f"S21 of the whole circuit runs from {s21['least'][0]:.2f} dB ({place(s21['least'][1])}) to "
                     f"{s21['greatest'][0]:.2f} dB ({place(s21['greatest'][1])}) over the crossings and "
                     f"temperatures, a spread of {s21['spread']:.2f} dB, {held} the specification's "
                     f"{SPREAD_DB:g} dB."]
    if s21["spread"] is not None and s21["spread"] > SPREAD_DB:
        misses.append(f"S21 of the whole circuit spreads {s21['spread']:.2f} dB, over {SPREAD_DB:g} dB. The lowest "
                      f"is {s21['least'][0]:.2f} dB in {place(s21['least'][1])} and the highest "
                      f"{s21['greatest'][0]:.2f} dB in {place(s21['greatest'][1])}.")
    if stamp.get("exit") != 0:
        text += ["", f"signoff sim of the whole circuit ended with exit code {stamp.get('exit', 'none')}. Its "
                     f"output is in {(WHOLE_OUT / 'sim.log').relative_to(common.ROOT)}."]
    return text, misses


def block_benches(config, crossings, rows, verdicts, stamp):
    """The block-bench section of the page and its misses."""
    names = [corner["name"] for corner in crossings]
    values = {(row["row"], row["where"]): row["value"] for row in rows}
    misses = []

    # figures at each crossing
    text = [
        "## Block benches",
        "",
        f"The figures come from {common.run_name(stamp)}. These are schematic figures (transistors with estimated "
        "wire loads), each at the crossing's own temperature. A limit is the locked row's where one covers the "
        "figure, and otherwise the block's design target from the architecture's budgets.",
        "",
        "| Bench | Row | Limit | " + " | ".join(names) + " | Status |",
        "|---|---|---|" + "---|" * len(names) + "---|",
    ]
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        cells = []
        for name in names:
            value = values.get((row["name"], name))
            cells.append("no figure" if value is None else f"{value:.4g}")
            if value is None:
                misses.append(f"{bench} gave no figure for {row['name']} at {name}")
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

    # spread of the chain's S21
    s21 = [values[("rf_s21", name)] for name in names if ("rf_s21", name) in values]
    if len(s21) < len(names):
        text += ["", f"S21 of the chain's block bench gave {len(s21)} of {len(names)} figures, so its spread over "
                     "the crossings is not established."]
    else:
        width = max(s21) - min(s21)
        held = "within" if width <= SPREAD_DB else "over"
        text += ["", f"S21 of the chain's block bench runs from {min(s21):.2f} to {max(s21):.2f} dB over the "
                     f"crossings, a spread of {width:.2f} dB, {held} the specification's {SPREAD_DB:g} dB. It is "
                     "taken once at each crossing's own temperature, so the whole circuit's spread below is the "
                     "one that judges the limit. The sizing search holds the two crossed-passive points beside the "
                     "nine of the locked corners."]
        if width > SPREAD_DB:
            misses.append(f"S21 of the chain block spreads {width:.2f} dB over the crossings, over {SPREAD_DB:g} dB.")
    if stamp.get("exit") != 0:
        text += ["", f"signoff sim of the block benches ended with exit code {stamp.get('exit', 'none')}. Its "
                     f"output is in {(OUT / 'sim.log').relative_to(common.ROOT)}."]
    return text, misses


def document():
    crossings = corners()
    blocks, block_misses = block_benches(load(CONFIG), crossings, common.values(OUT), common.status(OUT),
                                         common.stamp_of(OUT))
    whole, whole_misses = whole_circuit(load(WHOLE_CONFIG), crossings, common.values(WHOLE_OUT),
                                        common.status(WHOLE_OUT), common.stamp_of(WHOLE_OUT),
                                        extracted_in(WHOLE_OUT))
    misses = block_misses + whole_misses

    text = [
        "# Crossings",
        "",
        "The locked rows hold at tt, slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 125 C, low R "
        "and C). The specification's ranges also allow the crossings below, which this record runs outside CI. "
        "Each block's shortest bench runs once on the schematic at each crossing. The whole circuit, with every "
        "drawn block extracted, is trimmed at 27 C and measured at -40, 27 and 125 C at each crossing, as the "
        "locked S21 row does at the corners. A block that stops working or misses a row at a crossing is listed "
        "under Misses, with the row of the project's own that would hold the case.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
        *[f"| {corner['name']} | {corner_text(corner)} |" for corner in crossings],
        "",
        "You can renew the page with `make crossings`.",
        "",
        *blocks,
        "",
        *whole,
        "",
        "## Misses",
        "",
    ]
    if misses:
        text += [f"- {miss}" for miss in misses]
        text += ["", "The notes on design failures give the cause of each miss found so far, and whether it lies in "
                     "the block or in its bench."]
    else:
        text.append("Every row is met at every crossing, and S21 of the whole circuit stays within its spread.")
    return "\n".join(text) + "\n"


def run_blocks(jobs):
    config = load(CONFIG)
    benches = [bench["name"] for bench in config["bench"]]
    names = ",".join(corner["name"] for corner in corners())
    common.log(f"{len(benches)} block benches at {names}")
    common.simulate([CONFIG, *benches, "--corner", names, "-j", str(jobs)], OUT)


def run_whole(jobs):
    config = load(WHOLE_CONFIG)
    differences = circuit_differences(config, load(LOCKED))
    if differences:
        raise common.RecordError(f"{WHOLE_CONFIG} differs from {LOCKED} in {', '.join(differences)}; copy them over")
    names = ",".join(corner["name"] for corner in corners())
    temps = ", ".join(f"{temp:g}" for temp in temperatures(config))
    common.log(f"{BENCH} on the whole circuit at {names}, each at {temps} C")
    common.simulate([WHOLE_CONFIG, BENCH, "--corner", names, "-j", str(jobs)], WHOLE_OUT)


def main():
    parser = argparse.ArgumentParser(description="block benches and the trimmed whole circuit at the crossings")
    parser.add_argument("--write-only", action="store_true", help="write the document from the last runs")
    parser.add_argument("--only", choices=["blocks", "whole"], help="run one part and keep the other's last run")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    options = parser.parse_args()

    if not options.write_only:
        if options.only != "whole":
            run_blocks(options.jobs)
        if options.only != "blocks":
            run_whole(options.jobs)
    common.write("doc/crossings.md", "records/crossings.py", document())


if __name__ == "__main__":
    common.run(main)
