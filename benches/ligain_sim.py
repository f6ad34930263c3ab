# ngspice runs for the command benches

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
# Parents come from cells/; every block below them must come from the netlist that signoff writes.
PARENTS = ["ligain_rf", "ligain"]
BLOCKS = ["ligain_core", "ligain_ea", "ligain_cmp", "ligain_sense", "ligain_ind", "ligain_rfnet", "ligain_decap",
          "ligain_logic"]
# The chain draws its current from the rail through the three coils. Each coil's whole current is its inductor's
# branch and its parallel loss resistor's, both counted from the rail's end.
COILS = ["xl1", "xl2", "xlin"]
COIL_VECTORS = [vector for coil in COILS for vector in (f"l.xdut.xrf.{coil}.lcoil#branch", f"@r.xdut.xrf.{coil}.rloss[i]")]


def coil_current(coil):
    """The ngspice expression of a coil's whole current, in A."""
    if coil not in COILS:
        raise BenchError(f"{coil} is none of the chain's coils")
    return f"(l.xdut.xrf.{coil}.lcoil#branch + @r.xdut.xrf.{coil}.rloss[i])"


# each stage's drain coil, and the chain's whole current
STAGE_CURRENTS = [coil_current("xl1"), coil_current("xl2")]
CHAIN_CURRENT = " + ".join(coil_current(coil) for coil in COILS)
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
    missing = [name for name in BLOCKS if name not in defined]
    if missing:
        raise BenchError(f"{settings['SIGNOFF_NETLIST']} lacks {' '.join(missing)}: list them in the bench's cell")
    parts = [
        "* ligain command bench",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
    ]
    for name in PARENTS:
        if name in defined:
            raise BenchError(f"{name} is a parent and must not be listed as a cell")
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
    """A two-port Touchstone file as a scikit-rf network."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing Touchstone file {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise BenchError(f"garbled Touchstone file {path}: {error}") from error
    if network.nports != 2 or len(network.f) == 0:
        raise BenchError(f"garbled Touchstone file {path}: not a two-port")
    return network


def rollett(network):
    """Rollett K and |delta| at each frequency."""
    return network.stability, np.abs(np.linalg.det(network.s))


def band(network, low, high):
    """The network's points from low to high, ends included."""
    inside = (network.f >= low * (1 - 1e-9)) & (network.f <= high * (1 + 1e-9))
    if not inside.any():
        raise BenchError(f"no point between {low:g} and {high:g} Hz")
    return network[inside]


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
