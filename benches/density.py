# Current density of the drawn blocks' DC paths

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import metal  # noqa: E402
import ligain_sim as sim  # noqa: E402
from dc_currents import instances  # noqa: E402
from failure_modes import base, deck  # noqa: E402

LAYOUT = ROOT / "build/layout"
CODE = 31
MOS = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
POLY = "sky130_fd_pr__res_generic_po"
METAL = re.compile(r"^sky130_fd_pr__res_generic_(l1|m[1-5])$")
# extracted and drawn sizes agree to LVS's 1%
TOLERANCE = 0.01


def report(pieces):
    """The piece with the worst ratio of current to derated limit."""
    if not isinstance(pieces, list) or not pieces:
        raise metal.KitError("no current-density pieces")
    return metal.worst(metal.density(pieces))


def extracted(cells, netlist):
    """The text of the netlist that signoff simulates at this corner, read once; stops unless it holds every cell
    that a record was drawn for."""
    if not netlist:
        raise metal.KitError("no $SIGNOFF_NETLIST; the bench runs as a command bench of signoff")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise metal.KitError(f"{netlist}: cannot be read ({error.strerror})") from None
    for cell in cells:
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


# Devices of a cell, flattened

def subcircuits(text):
    """Every .subckt of a netlist's text by name: its ports and its element lines, continuations joined and
    comments dropped."""
    found = {}
    joined = re.sub(r"\n\+", " ", text)
    for head, body in re.findall(r"(?ims)^\.subckt\s+([^\n]*)\n(.*?)^\.ends", joined):
        words = [word for word in head.split() if "=" not in word]
        lines = []
        for line in body.splitlines():
            line = re.split(r"[;$]", line)[0].strip()
            if line and not line.startswith("*") and not line.startswith("."):
                lines.append(line.split())
        found[words[0].lower()] = ([word.lower() for word in words[1:]], lines)
    return found


def size(words, key, where):
    """A size in um from a device's key=value words, plain as Magic and the project's cells write it."""
    sizes = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
    try:
        return float(sizes[key])
    except (KeyError, ValueError):
        raise metal.KitError(f"{where}: no readable {key} in {' '.join(words)}") from None


def flatten(cells, name, path="", nets=None):
    """The MOS and resistors under .subckt NAME, each with its name, instance path, model, nets and sizes, and
    every other element by its nets alone. An inner net of an instance x1 reads x1_net, as in the extraction;
    cells outside cells (the kit's) are not entered."""
    ports, lines = cells[name]
    outer = dict(zip(ports, nets or ports))
    prefix = path.replace(".", "_") + "_" if path else ""

    def net(word):
        word = word.lower()
        return outer.get(word, "0" if word == "0" else prefix + word)

    found = []
    for words in lines:
        plain = [word for word in words if "=" not in word]
        device, model = plain[0].lower(), plain[-1].lower()
        inner = f"{path}.{device}" if path else device
        if device.startswith("x") and model in cells:
            found += flatten(cells, model, inner, [net(word) for word in plain[1:-1]])
        elif device.startswith("x") and MOS.match(model) and len(plain) == 6:
            found.append({"name": device, "path": inner, "model": model, "kind": "mos",
                          "nets": [net(word) for word in plain[1:5]], "w": size(words, "w", inner),
                          "l": size(words, "l", inner)})
        elif (device.startswith("x") and model == POLY or device.startswith("r") and METAL.match(model)) \
                and len(plain) == 4:
            found.append({"name": device, "path": inner, "model": model, "kind": "resistor",
                          "nets": [net(word) for word in plain[1:3]], "w": size(words, "w", inner),
                          "l": size(words, "l", inner)})
        elif not device.startswith("r") and not device.startswith("c"):
            found.append({"name": device, "path": inner, "model": model, "kind": "other",
                          "nets": [net(word) for word in plain[1:-1]]})
    return found


def vector(device, instance):
    """The ngspice vector of a device's current under the block's instance path."""
    path = f"{instance}.{device['path']}"
    if device["kind"] == "mos":
        return f"@m.{path}.m{device['model']}[id]"
    if device["model"] == POLY:
        return f"@r.{path}.r{device['model']}[i]"
    return f"@r.{path}[i]"


def chains(devices, ports):
    """Resistors in series through nets that no port and no other device touches, as the extraction splits a
    bent or marked resistor and LVS merges units in series: each chain with its end nets, its length, its width,
    its pieces and its first piece, whose current it is."""
    kept = set(ports) | {node for device in devices if device["kind"] != "resistor" for node in device["nets"]}
    resistors = [device for device in devices if device["kind"] == "resistor"]
    touches = {}
    for device in resistors:
        for node in device["nets"]:
            touches.setdefault(node, []).append(device)
    inner = {node for node, devices in touches.items() if node not in kept and len(devices) == 2
             and devices[0]["model"] == devices[1]["model"] and devices[0]["w"] == devices[1]["w"]}
    found, seen = [], set()
    for device in resistors:
        if id(device) in seen:
            continue
        pieces, ends, stack = [], [], [device]
        while stack:
            piece = stack.pop()
            if id(piece) in seen:
                continue
            seen.add(id(piece))
            pieces.append(piece)
            for node in piece["nets"]:
                if node in inner:
                    stack += [other for other in touches[node] if id(other) not in seen]
                else:
                    ends.append(node)
        if len(ends) != 2:
            raise metal.KitError(f"a resistor through {device['path']} does not run between two nets: {ends}")
        found.append({"model": device["model"], "kind": "resistor", "nets": ends, "w": device["w"],
                      "l": sum(piece["l"] for piece in pieces), "pieces": pieces, "first": device})
    return found


def key(device):
    """What ties an extracted device to the schematic's: model, terminals and, for MOS, length and gate."""
    if device["kind"] == "mos":
        drain, gate, source, _ = device["nets"]
        return device["model"], round(device["l"] * 1000), gate, frozenset((drain, source))
    return device["model"], round(device["w"] * 1000), frozenset(device["nets"])


def weight(device):
    """A device's part of its group's current: its width for MOS of one length, its conductance for resistors."""
    return device["w"] if device["kind"] == "mos" else device["w"] / device["l"]


def carrying(devices, ports):
    """The MOS other than dummies, and the resistor chains."""
    mos = [device for device in devices if device["kind"] == "mos" and device["nets"][0] != device["nets"][2]]
    return mos + chains(devices, ports)


def matched(drawn, simulated, ports):
    """For each schematic device of the drawn block, the simulated devices that carry its current and its share
    of their sum. Parallel schematic devices on the same terminals share their group by width or conductance,
    each unit of a chain in series carries its chain's current, and each group's total must match the simulated
    one within LVS's tolerance."""
    groups = {}
    for device in carrying(drawn, ports):
        groups.setdefault(key(device), [[], []])[0].append(device)
    for device in carrying(simulated, ports):
        if key(device) in groups:
            groups[key(device)][1].append(device)
    shares = {}
    for schematic, netlist in groups.values():
        names = ", ".join(member["name"] for device in schematic for member in device.get("pieces", [device]))
        if not netlist:
            raise metal.KitError(f"no simulated device on the terminals of {names}")
        wanted, got = sum(map(weight, schematic)), sum(map(weight, netlist))
        if abs(got / wanted - 1) > TOLERANCE:
            raise metal.KitError(f"{names}: the netlist holds {got:.4g} where the schematic holds {wanted:.4g}")
        carriers = [device.get("first", device) for device in netlist]
        for device in schematic:
            for member in device.get("pieces", [device]):
                if member["name"] in shares:
                    raise metal.KitError(f"two devices named {member['name']} in the schematic")
                shares[member["name"]] = (carriers, weight(device) / wanted)
    return shares


def operating_point(settings, name, vdd, test, vectors):
    """Each vector's absolute value in mA in one operating point of the whole circuit at code 31."""
    values = dict(base(vdd, CODE), clock=0, en0=1, te0=1 if test else 0, te1=1 if test else 0)
    lines = ["op"]
    for index, found in enumerate(vectors):
        lines += [f"let i{index} = 1000*abs({found})", f'echo "figure: i{index} $&i{index}"']
    keys = [f"i{index}" for index in range(len(vectors))]
    result = sim.run(settings, name, deck(settings, values), "\n".join(lines), keys)
    log = (Path(settings["SIGNOFF_DIR"]) / f"{name}.log").read_text()
    if re.search(r"transient op|no convergence|singular matrix", log, re.IGNORECASE):
        raise metal.KitError(f"{name}: the operating point did not converge; see {name}.log")
    return [result[key] for key in keys]


def block_shares(cell, cells, drawn_cells):
    """The shares of each schematic device of a drawn block in the devices that the netlist holds for it."""
    if cell not in drawn_cells:
        raise metal.KitError(f"cells/ holds no schematic of {cell}")
    ports = cells[cell][0]
    if drawn_cells[cell][0] != ports:
        raise metal.KitError(f"the netlist's {cell} has ports {' '.join(ports)}, its schematic "
                             f"{' '.join(drawn_cells[cell][0])}")
    return matched(flatten(drawn_cells, cell), flatten(cells, cell), ports)


def device_currents(settings, blocks, netlist):
    """For each drawn block, each schematic device's larger DC current in mA of normal and test mode at code 31,
    simulated once in the whole circuit with every block as the netlist holds it."""
    cells = subcircuits(netlist)
    drawn_cells = subcircuits("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    paths = instances()
    shares, probes = {}, {}
    for cell in blocks:
        shares[cell] = block_shares(cell, cells, drawn_cells)
        for found, _ in shares[cell].values():
            for device in found:
                probes[(cell, device["path"])] = vector(device, paths[cell])
        carriers = {device["path"] for found, _ in shares[cell].values() for device in found}
        print(f"density: {cell}, {len(shares[cell])} schematic devices through {len(carriers)} simulated devices "
              f"under {paths[cell]}")
    keys = sorted(probes)
    vdd = float(settings["SIGNOFF_VDD"])
    modes = {}
    for mode, test in (("normal", False), ("test", True)):
        sim.log(f"{mode} mode at code {CODE}")
        modes[mode] = dict(zip(keys, operating_point(settings, mode, vdd, test, [probes[key] for key in keys])))
    return {cell: largest(shares[cell], of_block(modes, cell)) for cell in blocks}


def of_block(modes, cell):
    """One block's simulated currents in each mode by device path, from currents keyed by block and path."""
    return {mode: {path: value for (block, path), value in values.items() if block == cell}
            for mode, values in modes.items()}


def largest(shares, modes):
    """Each schematic device's current in mA, the larger over the modes of its share of its carriers' sum."""
    currents = {}
    for name, (found, share) in shares.items():
        try:
            currents[name] = max(share * sum(values[device["path"]] for device in found) for values in modes.values())
        except KeyError as error:
            raise metal.KitError(f"{name}: no simulated current of {error.args[0]}") from None
    return currents


def short(cell):
    """A block's name in its figure: ligain_core gives core."""
    return cell.removeprefix("ligain_")


def main():
    blocks = sys.argv[1:]
    if not blocks:
        raise metal.KitError("usage: density.py CELL [CELL ...]")
    settings = sim.environment()
    print(f"density: limits of {metal.TECH_LEF} derated by {metal.derating():.3f}, currents simulated at "
          f"{settings['SIGNOFF_VDD']} V and {settings['SIGNOFF_TEMP']} C")

    # check each block's record against the extraction
    netlist = settings["SIGNOFF_NETLIST"]
    text = extracted(blocks, netlist)
    records = {}
    for cell in blocks:
        records[cell] = metal.load(LAYOUT / f"{cell}_metal.json", LAYOUT / f"{cell}.gds", "density", list)
        print(f"density: {cell}, {same_transistors(records[cell], text, cell)} transistor fingers in {netlist}, "
              f"as drawn in {LAYOUT / (cell + '.gds')}")

    # simulate the currents once and rate each block's pieces at them
    currents = device_currents(settings, blocks, text)
    figures = {}
    for cell in blocks:
        worst = report(metal.piece_currents(records[cell]["density"], currents[cell]))
        print(f"density: {cell}, worst piece {worst['name']} ({worst['kind']}), {worst['current']:.4g} mA against "
              f"{worst['limit']:.4g} mA")
        figures[f"{short(cell)}_worst_ratio"] = worst["ratio"]
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (metal.KitError, sim.BenchError) as error:
        sys.exit(f"density: {error}")
