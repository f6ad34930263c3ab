# Records outside CI

import csv
import datetime
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "records"
SIGNOFF = "signoff"
PRINTED = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")

# paths whose changes alter a record
SOURCES = ["cells", "benches", "rtl", "signoff", "records"]


class RecordError(RuntimeError):
    pass


def log(message):
    print(f"[{Path(sys.argv[0]).stem}] {message}", flush=True)


def tree():
    """The commit, and whether the sources differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    return {"commit": commit, "dirty": bool(status)}


def simulate(arguments, out):
    """Run signoff sim into out, and keep the command, the tree and the wall time beside its results."""
    command = [SIGNOFF, "sim", *arguments, "--out", str(out.relative_to(ROOT))]
    stamp = {"command": " ".join(command), "start": datetime.datetime.now().isoformat(timespec="seconds"),
             **tree()}
    log("running " + stamp["command"])
    began = time.monotonic()
    # Keep the stamp beside the folder, because signoff empties the folder as it starts.
    BUILD.mkdir(parents=True, exist_ok=True)
    stamp_path(out).write_text(json.dumps(stamp, indent=1) + "\n")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    stamp["wall_minutes"] = round((time.monotonic() - began) / 60, 1)
    stamp["exit"] = result.returncode
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    stamp_path(out).write_text(json.dumps(stamp, indent=1) + "\n")
    log(f"finished in {stamp['wall_minutes']} minutes with exit code {result.returncode}")
    return stamp


def stamp_path(out):
    return out.parent / f"{out.name}.json"


def stamp_of(out):
    path = stamp_path(out)
    if not path.exists():
        raise RecordError(f"missing {path}: run the record first")
    return json.loads(path.read_text())


def run_name(stamp):
    """How a document names the run that made its figures."""
    day = stamp["start"][:10]
    source = f"the working tree of {day} (on commit {stamp['commit']})" if stamp["dirty"] else \
        f"commit {stamp['commit']} ({day})"
    if stamp.get("wall_minutes") is None:
        return f"`{stamp['command']}` on {source}, started at {stamp['start']} and still running when this page was written"
    return f"`{stamp['command']}` on {source}, {stamp['wall_minutes']} minutes of wall time"


def values(out):
    """Rows of signoff's spec/values.csv: row, where, value, unit, netlist."""
    path = out / "spec" / "values.csv"
    if not path.exists():
        raise RecordError(f"missing {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if set(row) != {"row", "where", "value", "unit", "netlist"}:
            raise RecordError(f"unexpected columns in {path}: {sorted(row)}")
        try:
            row["value"] = float(row["value"])
        except ValueError as error:
            raise RecordError(f"garbled value in {path}: {row}") from error
    return rows


def cells_of(line):
    """A Markdown table line's cells, with escaped pipes kept inside their cell."""
    inner = line[1:-1] if line.endswith("|") and not line.endswith("\\|") else line[1:]
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]


def status(out):
    """Status and worst place of each row, from signoff's spec/table.md, keyed by the row's about text."""
    path = out / "spec" / "table.md"
    if not path.exists():
        raise RecordError(f"missing {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise RecordError(f"garbled table in {path}")
    header = cells_of(lines[0])
    table = {}
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(header):
            raise RecordError(f"garbled line in {path}: {line}")
        entry = dict(zip(header, cells))
        table[entry["Row"]] = entry
    return table


def rows_of(config):
    """The [[spec]] rows of a configuration and the files that it includes, by name."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    rows = {row["name"]: row for row in data.get("spec", [])}
    if "include" in data:
        rows.update(rows_of(data["include"]))
    return rows


def verdict(out, config, name):
    """signoff's status and worst place for one row of a configuration."""
    row = rows_of(config).get(name)
    if row is None:
        raise RecordError(f"{config} has no row {name}")
    entry = status(out).get(row["about"])
    if entry is None:
        raise RecordError(f"signoff's table in {out} has no line for {name}")
    return entry


def printed(path):
    """Figures that a bench printed as 'name = number'. A line in that form without a number fails."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"missing {path}")
    figures = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if " = " not in line or line.startswith("["):
            continue
        match = PRINTED.match(line)
        if not match:
            raise RecordError(f"garbled figure in {path}: {line}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def figure_in(path, name):
    """One figure that a deck printed as 'name = number' in its ngspice log."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"missing {path}")
    found = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith(f"{name} = ")]
    if len(found) != 1:
        raise RecordError(f"{path} prints {name} {len(found)} times")
    match = PRINTED.match(found[0])
    if not match:
        raise RecordError(f"garbled figure in {path}: {found[0]}")
    return float(match.group(2))


def summary(numbers):
    """Count, mean, sample standard deviation, least and greatest."""
    if len(numbers) < 2:
        raise RecordError(f"{len(numbers)} values are too few for a spread")
    count = len(numbers)
    mean = sum(numbers) / count
    sigma = (sum((value - mean) ** 2 for value in numbers) / (count - 1)) ** 0.5
    return {"count": count, "mean": mean, "sigma": sigma, "least": min(numbers), "greatest": max(numbers)}


def write(path, generator, text):
    path = ROOT / path
    path.write_text(f"<!-- Generated by {generator}; edits are lost when it runs again. -->\n{text}")
    log(f"wrote {path.relative_to(ROOT)}")


def run(main):
    """Run a record's main, and exit 1 with its message when a record can't be made."""
    try:
        main()
    except RecordError as error:
        log(f"failed: {error}")
        raise SystemExit(1)
