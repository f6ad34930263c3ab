# ligain_rfnet wiring capacitance to vss_rf at the chain's nodes

import re
from pathlib import Path

import ligain_sim as sim

NODES = ["g1", "d1", "d2"]
FREQUENCY = 2.45e9


def schematic():
    """The network's own cell under another name, beside its extraction."""
    text = (sim.ROOT / "cells" / "ligain_rfnet.spice").read_text()
    body = re.search(r"(?ms)^\.subckt ligain_rfnet\b.*?^\.ends ligain_rfnet", text)
    if not body:
        raise sim.BenchError("cells/ligain_rfnet.spice holds no subcircuit ligain_rfnet")
    return re.sub(r"\bligain_rfnet\b", "ligain_rfnet_schematic", body[0])


def bodies():
    """Half of each poly resistor's body on each of its ends, by the kit's own parasitic model at the corner,
    because the resistor's card and the extraction both leave the body out."""
    lines = []
    for line in (sim.ROOT / "cells" / "ligain_rfnet.spice").read_text().splitlines():
        words = re.split(r"[;$]", line, maxsplit=1)[0].split()
        if len(words) < 4 or words[3] != "sky130_fd_pr__res_generic_po":
            continue
        sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        if set(sizes) != {"w", "l"}:
            raise sim.BenchError(f"cells/ligain_rfnet.spice: {words[0]} has no plain w and l")
        for end, node in enumerate(words[1:3]):
            lines.append(f"{words[0]}body{end} {node} ground sky130_fd_pr__model__parasitic__cap_p2ps "
                         f"w={sizes['w']} l={float(sizes['l']) / 2:g}")
    if not lines:
        raise sim.BenchError("cells/ligain_rfnet.spice holds no poly resistor")
    return lines


def untied(path):
    """Capacitance in fF from each node to the extraction's untied substrate, which the simulation returns to the
    global ground and not through vss_rf, so the source in vss_rf cannot read it."""
    text = Path(path).read_text()
    body = re.search(r"(?ms)^\.subckt ligain_rfnet\b.*?^\.ends", text)
    if not body:
        raise sim.BenchError(f"{path} holds no subcircuit ligain_rfnet")
    found = dict.fromkeys(NODES, 0.0)
    for line in body[0].splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c") or "untied_substrate" not in words[1:3]:
            continue
        other = words[2] if words[1] == "untied_substrate" else words[1]
        if other in found:
            found[other] += float(words[3]) * 1e15
    return found


def deck(settings):
    """One copy of each view a driven node, every other pin at AC ground, vss_rf through a source that reads its
    current. The extracted view carries the poly bodies."""
    lines = ["* ligain_rfnet wiring capacitance", f".include {settings['SIGNOFF_HEADER']}",
             f".include {settings['SIGNOFF_NETLIST']}", schematic()]
    for view, extra in (("ligain_rfnet", bodies()), ("ligain_rfnet_schematic", [])):
        lines += [f".subckt held_{view} rfin rfout rail railg g1 d1 d2",
                  f"xnet rfin rfout rail railg g1 d1 d2 ground {view}", *extra, "vground ground 0 0",
                  f".ends held_{view}"]
    for node in NODES:
        lines.append(f"v{node} {node} 0 dc 0 ac 1")
        pins = " ".join(node if pin == node else "0" for pin in ["rfin", "rfout", "rail", "railg", *NODES])
        lines += [f"xe{node} {pins} held_ligain_rfnet", f"xs{node} {pins} held_ligain_rfnet_schematic"]
    return "\n".join(lines)


def body():
    settings = sim.environment()
    defined = sim.defined_subcircuits(settings["SIGNOFF_NETLIST"])
    if "ligain_rfnet" not in defined:
        raise sim.BenchError(f"{settings['SIGNOFF_NETLIST']} lacks ligain_rfnet")
    control = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let scale = 1e15 / (2 * pi * {FREQUENCY:g})"]
    for node in NODES:
        control += [f"let {node}_ff = abs(imag(i(v.xe{node}.vground) - i(v.xs{node}.vground))) * scale",
                    f'echo "figure: {node}_ff $&{node}_ff"']
    values = sim.run(settings, "parasitic", deck(settings), "\n".join(control), [f"{node}_ff" for node in NODES])

    # add what the extraction puts on its untied substrate
    substrate = untied(settings["SIGNOFF_NETLIST"])
    figures = {f"{node}_ff": values[f"{node}_ff"] + substrate[node] for node in NODES}
    figures.update({f"{node}_untied_ff": substrate[node] for node in NODES})
    figures["shunt_ff"] = max(figures.values())
    return figures


if __name__ == "__main__":
    sim.main(body)
