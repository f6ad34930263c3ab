# ngspice runs for the command benches

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["ligain_rf", "ligain_core", "ligain"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"[{Path(sys.argv[0]).stem}] {message}", flush=True)


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def defined_subcircuits(path):
    text = Path(path).read_text()
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def parent_body(name):
    """A parent cell's file without its includes, which the listed leaf cells replace."""
    lines = (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.strip().lower().startswith(".include"))


def circuit(settings, params):
    """Header, cells, parents, harness and parameters: the same text, in the same order, for every
    deck of a bench, so that a mismatch sample draws the same devices in each process."""
    defined = defined_subcircuits(settings["SIGNOFF_NETLIST"])
    parts = [
        "* ligain command bench",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
    ]
    for name in PARENTS:
        if name not in defined:
            parts.append(parent_body(name))
    parts.append('.model ligain_ctrl_cosim d_cosim simulation="ivlng" sim_args=["ligain_ctrl.vvp"] delay=200p')
    parts.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    parts.append((ROOT / "benches" / "harness.spice").read_text())
    return "\n".join(parts)


def prepare(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    binary = ROOT / "build" / "rtl" / "ligain_ctrl.vvp"
    if not binary.exists():
        raise BenchError(f"missing {binary}: run make rtl")
    link = folder / "ligain_ctrl.vvp"
    if not link.exists():
        link.symlink_to(binary)
    return folder


def figures(text):
    """Values that a deck prints as 'figure: name number'; such a line without a number fails."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("figure:"):
            continue
        match = FIGURE.match(line[len("figure:"):])
        if not match:
            raise BenchError(f"unparsed figure line: {line.strip()}")
        values[match.group(1).lower()] = float(match.group(2))
    return values


def run(settings, name, body, control, expect):
    """Write one deck, run it in ngspice, and return the figures that it must print."""
    folder = prepare(settings)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{body}\n\n.control\n{control}\n.endc\n.end\n")
    log(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {folder / (name + '.log')}")
    values = figures(output)
    missing = [key for key in expect if key not in values]
    if missing:
        raise BenchError(f"{name}: no value for {' '.join(missing)}")
    return values


def code_bits(code):
    if not 0 <= code <= 31 or code != int(code):
        raise BenchError(f"code {code} is not a 5-bit code")
    return {f"b{bit}": (int(code) >> bit) & 1 for bit in range(5)}


def code_from_levels(levels, high):
    """trim_code from its pin voltages, q4 first."""
    if len(levels) != 5:
        raise BenchError("trim_code needs five levels")
    code = 0
    for level in levels:
        if not -0.1 * high <= level <= 1.2 * high:
            raise BenchError(f"trim_code level {level} V outside the supply")
        code = 2 * code + (1 if level > high / 2 else 0)
    return code


def read_touchstone(path):
    """Frequencies and S matrices of a two-port Touchstone file in RI or MA format."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing Touchstone file {path}")
    option = None
    rows = []
    for line in path.read_text().splitlines():
        line = line.split("!")[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            option = line.upper().split()
            continue
        try:
            rows.append([float(item) for item in line.split()])
        except ValueError as error:
            raise BenchError(f"garbled Touchstone line in {path}: {line}") from error
    if option is None or not rows or any(len(row) != 9 for row in rows):
        raise BenchError(f"garbled Touchstone file {path}")
    scale = {"HZ": 1, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}[option[1]]
    data = np.array(rows)
    if "RI" in option:
        values = data[:, 1::2] + 1j * data[:, 2::2]
    elif "MA" in option:
        values = data[:, 1::2] * np.exp(1j * np.radians(data[:, 2::2]))
    else:
        raise BenchError(f"unsupported Touchstone format in {path}")
    # Touchstone orders a two-port as S11 S21 S12 S22
    s = np.empty((len(data), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return data[:, 0] * scale, s


def rollett(s):
    """Rollett K and |delta| at each frequency."""
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[:, 0, 1] * s[:, 1, 0]))
    return k, abs(delta)


def db(value):
    return 20 * np.log10(np.abs(value))


def main(body):
    """Run a bench body, print its figures, and exit non-zero on any failure."""
    try:
        for key, value in body().items():
            if not math.isfinite(value):
                raise BenchError(f"{key} is not finite")
            print(f"{key} = {value:.6g}", flush=True)
    except BenchError as error:
        print(f"bench failed: {error}", flush=True)
        sys.exit(1)
