# Kit models and corners
import os
import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Point:
    """One process, passive corner and temperature of the specification."""
    process: str
    rescap: str
    temp: float

    @property
    def name(self):
        corner = "" if self.rescap == PASSIVES.get(self.process) else f"_{self.rescap}"
        return f"{self.process}{corner}_{self.temp:g}C"


# The nine points: tt, and slow and fast with their passive corners, each at three temperatures
TEMPS = (-40, 27, 125)
PROCESSES = (("tt", "typ"), ("ss", "high"), ("ff", "low"))
PASSIVES = dict(PROCESSES)
POINTS = tuple(Point(process, rescap, temp) for process, rescap in PROCESSES for temp in TEMPS)

# The crossings of passives against transistors that the specification's ranges allow, held beside the nine
CROSSINGS = (Point("ss", "low", 125), Point("ff", "high", -40))
SEARCH_POINTS = POINTS + CROSSINGS


def runs():
    """Points grouped by model set, one ngspice run each: (process, passive corner, temperatures)."""
    groups = {}
    for point in SEARCH_POINTS:
        groups.setdefault((point.process, point.rescap), []).append(point.temp)
    return tuple((process, rescap, tuple(temps)) for (process, rescap), temps in groups.items())


def kit_folder():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(root, "sky130A/libs.tech/combined")
    if not (folder / "sky130.lib.spice").is_file():
        raise FileNotFoundError(f"no SKY130 model library at {folder}/sky130.lib.spice (set PDK_ROOT)")
    return folder


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise ValueError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process, rescap="typ"):
    """Model cards for a process corner with its resistor and capacitor corner."""
    text = "\n".join(_section(kit_folder() / "sky130.lib.spice", process))

    # Swap in the passive corner, which the kit pairs with typical transistors only
    if rescap != "typ":
        text = text.replace("res_nom", f"res_{rescap}").replace("cap_nom", f"cap_{rescap}")
        text = text.replace("res_typical__cap_typical", f"res_{rescap}__cap_{rescap}")
    return text + "\n"
