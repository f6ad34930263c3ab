# ligain failure-mode record

import argparse

import common

OUT = common.BUILD / "failure_modes"
CORNERS = ["tt", "slow", "fast"]

# figures that no row holds, printed beside the rows
CASES = [
    ("iref open in test mode", ["iref_open_done", "iref_open_code", "iref_open_rejected", "iref_open_chain_ma",
                                "iref_open_supply_ma", "iref_open_rail_v"]),
    ("test_en dropped during a search", ["abort_done", "abort_trim_code", "abort_trim_pins_ma",
                                         "abort_searching_ma", "abort_current_ma", "abort_current_error_pct",
                                         "reference_code"]),
    ("enable dropped during a search", ["enable_drop_done", "restart_done", "restart_code", "restart_code_error"]),
]


def document():
    stamp = common.stamp_of(OUT)
    rows = {name: row for name, row in common.rows_of("signoff/ligain.toml").items()
            if row["figure"].startswith("failure_modes.")}
    verdicts = common.status(OUT)
    figures = {}
    for corner in CORNERS:
        log = OUT / "spec" / "failure_modes" / corner / "command.log"
        figures[corner] = common.printed(log) if log.exists() else {}

    text = [
        "# Failure modes",
        "",
        "The trim search must end in a state that the tester can read, and the part must stay at a safe "
        "current, whatever happens to the reference and the mode pins. The failure-mode bench runs each case "
        "below as its own ngspice process, because the trim logic runs in Icarus, which can run only once in a "
        "process. The rows hold at tt in CI. This record runs the bench at tt, slow and fast.",
        "",
        "| Case | What must happen |",
        "|---|---|",
        "| iref open in test mode | The search ends with done high and a reject code (0 or 31), and the chain "
        "stays below 1 mA. |",
        "| test_en dropped during a search | done falls, and the chain current returns to that of the code on "
        "the trim pins (code 5). A whole search follows when test_en rises again, and gives the reference code. |",
        "| enable dropped for 0.5 us during a search | The search starts again once enable returns, and ends "
        "with done high and the reference code. |",
        "",
        f"The figures come from {common.run_name(stamp)}, with every drawn block (all but the "
        "coils) as Magic extracts it and the coils as lumped models. signoff's status column says \"on the "
        "schematic\" whenever any cell is a schematic, as the coils are. You can renew them with `make failure-modes`.",
        "",
        "## Rows",
        "",
        "| Row | Limit | " + " | ".join(CORNERS) + " | Status |",
        "|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    misses = []
    for name, row in rows.items():
        key = row["figure"].split(".", 1)[1]
        cells = [f"{figures[corner][key]:.4g}" if key in figures[corner] else "no figure" for corner in CORNERS]
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g}")
        if "max" in row:
            bounds.append(f"at most {row['max']:g}")
        unit = f" {row['unit']}" if "unit" in row else ""
        verdict = verdicts.get(row["about"], {})
        state = verdict.get("Status", "no status")
        text.append(f"| {row['about']} | {', '.join(bounds)}{unit} | " + " | ".join(cells) + f" | {state} |")
        if not state.startswith("met"):
            misses.append(f"{row['about']}: {state}, worst {verdict.get('Worst', 'none')}{unit} at "
                          f"{verdict.get('Where', 'no corner')}.")

    text += ["", "## Figures of each case", ""]
    for case, keys in CASES:
        text += [f"### {case}", "", "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
        for key in keys:
            cells = [f"{figures[corner][key]:.4g}" if key in figures[corner] else "no figure" for corner in CORNERS]
            text.append(f"| {key} | " + " | ".join(cells) + " |")
        text.append("")

    text += ["## Misses", ""]
    if misses:
        text += [f"- {miss}" for miss in misses]
        text += ["", "The notes on design failures give the cause of each miss found so far. The rows are held at "
                     "tt in CI, so a miss at slow or fast shows only here.", ""]
    else:
        text += ["Every row is met at every corner.", ""]
    silent = [corner for corner in CORNERS if not figures[corner]]
    if silent or (stamp["exit"] != 0 and not misses):
        text += ["## Runs that did not finish", ""]
        for corner in silent:
            text.append(f"- The bench printed no figure at {corner}; its log is "
                        f"build/records/failure_modes/spec/failure_modes/{corner}/command.log.")
        if stamp["exit"] != 0 and not misses:
            text.append(f"- signoff sim ended with exit code {stamp['exit']}.")
    return "\n".join(text).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="failure-mode bench at tt, slow and fast")
    parser.add_argument("--write-only", action="store_true", help="write the document from the last run")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    options = parser.parse_args()

    if not options.write_only:
        common.simulate(["signoff/ligain.toml", "failure_modes", "--corner", ",".join(CORNERS),
                         "-j", str(options.jobs)], OUT)
    common.write("doc/failure_modes.md", "records/failure_modes.py", document())


if __name__ == "__main__":
    common.run(main)
