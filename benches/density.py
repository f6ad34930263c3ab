# Current density of a drawn block's DC paths

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import metal  # noqa: E402

LAYOUT = ROOT / "build/layout"


def report(record):
    """The worst ratio of current to derated limit, over all pieces and for each kind."""
    pieces = record.get("density")
    if not isinstance(pieces, list) or not pieces:
        raise metal.KitError("the record holds no current-density pieces")
    rated = metal.density([{key: piece[key] for key in ("name", "kind", "width", "cuts", "current") if key in piece}
                           for piece in pieces])
    figures = {"worst_ratio": metal.worst(rated)["ratio"]}
    for kind in sorted({piece["kind"] for piece in rated}):
        figures[f"{kind}_ratio"] = metal.worst([piece for piece in rated if piece["kind"] == kind])["ratio"]
    return figures, metal.worst(rated)


def extracted(cell, netlist):
    """The text of the netlist that signoff simulates at this corner; stops unless it holds the cell that the
    record was drawn for."""
    if not netlist:
        raise metal.KitError("no $SIGNOFF_NETLIST; the bench runs as a command bench of signoff")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise metal.KitError(f"{netlist}: cannot be read ({error.strerror})") from None
    metal.subcircuit(text, cell)
    return text


def same_transistors(record, netlist, cell):
    """The number of MOS fingers that the record and the extracted netlist both count, failing on any
    difference, so that the pieces are known to be those of the extracted layout."""
    drawn = record.get("transistors")
    if not isinstance(drawn, dict):
        raise metal.KitError("the record counts no transistors")
    extracted = metal.transistors(netlist, cell)
    differ = [f"{key}: {drawn.get(key, 0)} drawn, {extracted.get(key, 0)} extracted"
              for key in sorted(set(drawn) | set(extracted)) if drawn.get(key, 0) != extracted.get(key, 0)]
    if differ:
        raise metal.KitError("the record is not the extraction's layout; " + "; ".join(differ))
    return sum(drawn.values())


def main():
    if len(sys.argv) != 2:
        raise metal.KitError("usage: density.py CELL")
    cell = sys.argv[1]
    print(f"density: pieces of {LAYOUT / (cell + '.gds')}, limits of {metal.TECH_LEF} derated by "
          f"{metal.derating():.3f}")
    record = metal.load(LAYOUT / f"{cell}_metal.json", LAYOUT / f"{cell}.gds", "density", list)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    text = extracted(cell, netlist)
    print(f"density: {same_transistors(record, text, cell)} transistor fingers in {netlist}, as drawn")
    figures, worst = report(record)
    print(f"density: worst piece {worst['name']} ({worst['kind']}), {worst['current']:.4g} mA against "
          f"{worst['limit']:.4g} mA")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    try:
        main()
    except metal.KitError as error:
        sys.exit(f"density: {error}")
