# Metal inside the sense comparison

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import metal  # noqa: E402

LAYOUT = ROOT / "build/layout"


def bank_units(netlist):
    """Poly units of the extracted ligain_sense between pass_out and rail (the bank) and elsewhere (the chain),
    and its metal tap resistors."""
    body = metal.subcircuit(netlist, "ligain_sense")
    found = {"bank": 0, "chain": 0, "taps": 0}
    for ends in re.findall(r"(?m)^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_po\s", body, re.I):
        found["bank" if set(ends) == {"pass_out", "rail"} else "chain"] += 1
    found["taps"] = len(re.findall(r"(?m)^r\S*\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_m[1-5]\s", body, re.I))
    return found


def comparison(record, unit):
    """Signed metal of the comparison, referred to the bank: both buses' mean lift less their taps' lift, less
    the chain's metal divided by the ratio."""
    paths = record["paths"]
    for name in ("top_mean", "top_tap", "bottom_mean", "bottom_tap", "reference"):
        if name not in paths:
            raise metal.KitError(f"no path {name} in the record")
    if not isinstance(record.get("ratio"), (int, float)) or record["ratio"] <= 0:
        raise metal.KitError(f"the record's ratio reads {record.get('ratio')}")
    parts = {side: metal.resistance(paths[f"{side}_mean"], unit) - metal.resistance(paths[f"{side}_tap"], unit)
             for side in ("top", "bottom")}
    parts["reference"] = -metal.resistance(paths["reference"], unit) / record["ratio"]
    return parts


def sense_point(record, unit):
    """Metal from the error amplifier's sense point to the rail pin in ohm, and its drop in mV at the record's
    rail current."""
    if "sense_point" not in record["paths"]:
        raise metal.KitError("no path sense_point in the record")
    current = record.get("rail_ma")
    if not isinstance(current, (int, float)) or current <= 0:
        raise metal.KitError(f"the record's rail current reads {current}")
    ohm = metal.resistance(record["paths"]["sense_point"], unit)
    return ohm, ohm * current


def main():
    record, unit = metal.bench_record("sense_metal", "ligain_sense", "units", bank_units, LAYOUT)
    parts = comparison(record, unit)
    for name, value in parts.items():
        print(f"{name}_ohm = {value:.6f}")
    print(f"metal_ohm = {sum(parts.values()):.6f}")
    ohm, drop = sense_point(record, unit)
    print(f"sense_metal: the error amplifier's sense point to the rail pin at {record['rail_ma']:.3f} mA, "
          "the code-31 rail current at the fast corner")
    print(f"sense_point_ohm = {ohm:.6f}")
    print(f"sense_point_mv = {drop:.6f}")


if __name__ == "__main__":
    try:
        main()
    except metal.KitError as error:
        sys.exit(f"sense_metal: {error}")
