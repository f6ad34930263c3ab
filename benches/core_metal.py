# Metal in the gain stages' returns and the g1 route

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import metal  # noqa: E402

LAYOUT = ROOT / "build/layout"


def stage_fingers(netlist):
    """Fingers of stage 1 (g1 to d1) and stage 2 (d1 to d2) on vss_rf in the extracted core."""
    body = metal.subcircuit(netlist, "ligain_core")
    found = {"stage1": 0, "stage2": 0}
    for drain, gate, source in re.findall(r"(?m)^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\s",
                                          body, re.I):
        ends = {drain, source}
        if gate == "g1" and ends == {"d1", "vss_rf"}:
            found["stage1"] += 1
        elif gate == "d1" and ends == {"d2", "vss_rf"}:
            found["stage2"] += 1
    return found


def main():
    record, unit = metal.bench_record("core_metal", "ligain_core", "fingers", stage_fingers, LAYOUT)
    for name in ("stage1", "stage2", "shared", "g1"):
        if name not in record["paths"]:
            raise metal.KitError(f"no path {name} in the record")
        print(f"{name}_ohm = {metal.resistance(record['paths'][name], unit):.5f}")


if __name__ == "__main__":
    try:
        main()
    except metal.KitError as error:
        sys.exit(f"core_metal: {error}")
