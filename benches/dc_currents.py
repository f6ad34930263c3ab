# ligain DC currents of the drawn blocks

import json
import re
from pathlib import Path

import ligain_sim as sim
from failure_modes import base, deck

CODE = 31
DRAWN = ["ligain_core", "ligain_ea", "ligain_cmp", "ligain_sense", "ligain_rfnet", "ligain_decap"]
MOS = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt)?$")
POLY = "sky130_fd_pr__res_generic_po"
METAL = re.compile(r"^sky130_fd_pr__res_generic_(l1|m[1-5])$")


def cell_lines(name):
    """The device and instance lines of a project cell, continuation lines joined and comments dropped."""
    text = (sim.ROOT / "cells" / f"{name}.spice").read_text()
    body = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends", text)
    if not body:
        raise sim.BenchError(f"cells/{name}.spice holds no subcircuit {name}")
    joined = re.sub(r"\n\+", " ", body[0])
    lines = []
    for line in joined.splitlines()[1:-1]:
        line = re.split(r"[;$]", line)[0].strip()
        if line and not line.startswith("*"):
            lines.append([word for word in line.split() if "=" not in word])
    return lines


def vectors(name, path):
    """Each DC-carrying device under a project cell, by its own name: the ngspice vector of its current."""
    found = {}
    for words in cell_lines(name):
        device, model = words[0].lower(), words[-1]
        inner = f"{path}.{device}"
        if (sim.ROOT / "cells" / f"{model}.spice").exists():
            for key, vector in vectors(model, inner).items():
                if key in found:
                    raise sim.BenchError(f"{name}: two devices named {key}")
                found[key] = vector
        elif device.startswith("x") and MOS.match(model):
            found[device] = f"@m.{inner}.m{model}[id]"
        elif device.startswith("x") and model == POLY:
            found[device] = f"@r.{inner}.r{model}[i]"
        elif device.startswith("r") and METAL.match(model):
            found[device] = f"@r.{inner}[i]"
    return found


def instances():
    """Each drawn block's instance path in the whole circuit."""
    paths = {}
    for words in cell_lines("ligain"):
        if words[-1] in DRAWN:
            paths[words[-1]] = f"xdut.{words[0].lower()}"
        elif words[-1] == "ligain_rf":
            for inner in cell_lines("ligain_rf"):
                if inner[-1] in DRAWN:
                    paths[inner[-1]] = f"xdut.{words[0].lower()}.{inner[0].lower()}"
    missing = [name for name in DRAWN if name not in paths]
    if missing:
        raise sim.BenchError(f"no instance of {' '.join(missing)} in cells/ligain.spice")
    return paths


def operating_point(settings, name, vdd, test):
    """Every device current of the drawn blocks in one operating point, in mA."""
    values = dict(base(vdd, CODE), clock=0, en0=1, te0=1 if test else 0, te1=1 if test else 0)
    table = {cell: vectors(cell, path) for cell, path in instances().items()}
    lines = ["op"]
    keys = {}
    for cell, devices in table.items():
        for device, vector in devices.items():
            key = f"{cell}_{device}".replace("ligain_", "")
            keys[key] = (cell, device)
            lines += [f"let {key} = 1000*abs({vector})", f'echo "figure: {key} $&{key}"']
    values = sim.run(settings, name, deck(settings, values), "\n".join(lines), list(keys))
    currents = {}
    for key, (cell, device) in keys.items():
        currents.setdefault(cell, {})[device] = values[key]
    return currents


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    sim.log(f"normal mode at code {CODE}")
    normal = operating_point(settings, "normal", vdd, test=False)
    sim.log("test mode, comparator and reference branch on")
    test = operating_point(settings, "test", vdd, test=True)
    largest = {cell: {device: max(value, test[cell][device]) for device, value in devices.items()}
               for cell, devices in normal.items()}
    Path(settings["SIGNOFF_DIR"], "dc_currents.json").write_text(json.dumps(largest, indent=1, sort_keys=True) + "\n")
    pass_ma = sum(value for device, value in largest["ligain_core"].items() if device.startswith("xmp")
                  and re.fullmatch(r"xmp\d+", device))
    return {"pass_ma": pass_ma, "devices": sum(len(devices) for devices in largest.values())}


if __name__ == "__main__":
    sim.main(body)
