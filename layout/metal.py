# Metal resistance of drawn paths

import hashlib
import json
import math
import os
import re
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
CORNER_FILES = {"typ": "parameters_res_nom.spice", "high": "parameters_res_high.spice",
                "low": "parameters_res_low.spice"}
CARDS = {"li": "sky130_fd_pr__res_generic_l1", "met1": "sky130_fd_pr__res_generic_m1",
         "met2": "sky130_fd_pr__res_generic_m2", "met3": "sky130_fd_pr__res_generic_m3",
         "met4": "sky130_fd_pr__res_generic_m4", "met5": "sky130_fd_pr__res_generic_m5",
         "mcon": "mrcl1", "via1": "mrcvia", "via2": "mrcvia2", "via3": "mrcvia3", "via4": "mrcvia4"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(Exception):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None


def units(corner="typ", temp=27.0, folder=MODELS):
    """Ohms a square of each layer and ohms a cut of each via, at a resistor corner and temperature."""
    if corner not in CORNER_FILES:
        raise KitError(f"resistor corner {corner!r} is none of {', '.join(CORNER_FILES)}")
    folder = Path(folder)
    models = _read(folder / "models_resistors.spice")
    values = _read(folder / CORNER_FILES[corner])
    found = {}
    for kind, card in CARDS.items():
        line = re.search(rf"(?m)^\.model\s+{card}\s+r\s+(.*)$", models)
        if not line:
            raise KitError(f"{card}: no resistor card in {folder / 'models_resistors.spice'}")
        fields = dict(re.findall(r"\b(tc1|tc2|rsh|res)\s*=\s*\{(\w+)\}", line[1]))
        tref = re.search(rf"\btref\s*=\s*({NUMBER})", line[1])
        if not tref or not {"tc1", "tc2"} <= fields.keys() or not {"rsh", "res"} & fields.keys():
            raise KitError(f"{card}: its card lacks tc1, tc2, tref or rsh/res: {line[0].strip()}")

        # The cut cards take res from the older rescap files; the corner files hold the same cuts as sw_ + name.
        name = fields["rsh"] if "rsh" in fields else "sw_" + fields["res"]
        base = re.search(rf"(?m)^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                         values)
        if not base:
            raise KitError(f"{card}: no value of {name} in {folder / CORNER_FILES[corner]}")

        # corner_factor is 1 in every section of the kit's library, and the Monte Carlo terms are off
        value = float(base[1]) + float(base[2])
        coefficients = []
        for key in ("tc1", "tc2"):
            match = re.search(rf"(?m)^\.param\s+{fields[key]}\s*=\s*({NUMBER})\s*$", models)
            if not match:
                raise KitError(f"{card}: no value of {fields[key]} in {folder / 'models_resistors.spice'}")
            coefficients.append(float(match[1]))
        delta = temp - float(tref[1])
        found[kind] = value * (1 + coefficients[0] * delta + coefficients[1] * delta ** 2)
    return found


def fed_length(sink, low, high):
    """Length of a strip that is fed evenly from low to high and drained at sink, for its mean lift: metal beyond
    the fed part counts whole, the fed part a third, and a sink inside it splits it in two."""
    span = high - low
    if span <= 0 or sink <= low:
        return max(0, low - sink) + max(0, span) / 3
    if sink >= high:
        return sink - high + span / 3
    return ((sink - low) ** 3 + (high - sink) ** 3) / (3 * span ** 2)


def resistance(pieces, unit):
    """Sum of weight x unit over a path's pieces: squares for a layer, the inverse of a cut count for a via."""
    total = 0.0
    for piece in pieces:
        kind = piece.get("kind")
        layers = kind if isinstance(kind, list) else [kind]
        if (not layers or not all(isinstance(layer, str) and layer in unit for layer in layers)
                or not isinstance(piece.get("weight"), (int, float)) or piece["weight"] < 0):
            raise KitError(f"a path piece reads {piece}")
        total += piece["weight"] / sum(1 / unit[layer] for layer in layers)
    return total


def bus_weights(drains, feed, tap, width):
    """Squares of a bus that feeds equal shares to the drains (x positions) from feed, for the mean lift of the
    drains and for the lift at tap: a segment counts its squares times the share beyond it squared toward the
    mean, and times that share toward the tap when it lies between feed and tap."""
    drains = sorted(drains)
    numbers = [*drains, feed, tap, width]
    if not drains or not all(isinstance(value, (int, float)) and value == value for value in numbers):
        raise KitError(f"a bus reads drains {drains}, feed {feed}, tap {tap}, width {width}")
    if width <= 0 or not drains[0] <= feed <= drains[-1] or not drains[0] <= tap <= drains[-1]:
        raise KitError(f"a bus of width {width} from {drains[0]} to {drains[-1]} has its feed at {feed} "
                       f"and its tap at {tap}")
    total = len(drains)
    points = sorted({*drains, feed, tap})
    mean = lift = 0.0
    for low, high in zip(points, points[1:]):
        share = (sum(x <= low for x in drains) if high <= feed else sum(x >= high for x in drains)) / total
        squares = (high - low) / width
        mean += squares * share ** 2
        if min(feed, tap) <= low and high <= max(feed, tap):
            lift += squares * share
    return mean, lift


def shared(first, second):
    """The pieces that two paths both pass through."""
    names = {piece["name"] for piece in second}
    return [piece for piece in first if piece["name"] in names]


def subcircuit(netlist, name):
    """The body of .subckt NAME in a netlist's text."""
    body = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends", netlist)
    if not body:
        raise KitError(f"the netlist holds no {name}")
    return body[0]


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def load(record, gds, key="paths", kind=dict):
    """The paths (or what key names, of type kind) that the layout script wrote beside the GDS file, checked
    against that file."""
    try:
        data = json.loads(Path(record).read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{record}: cannot be read ({error})") from None
    if not Path(gds).exists() or data.get("gds") != digest(gds):
        raise KitError(f"{record} was not written with {gds}; run make layout")
    if not isinstance(data.get(key), kind):
        raise KitError(f"{record}: no {key}")
    return data


def bench_record(bench, cell, key, counted, folder):
    """For a command bench at signoff's corner: the paths that the layout script wrote for CELL in FOLDER,
    checked against the GDS beside them and against what counted() finds in the extracted netlist, whose
    result the record holds under key, and the kit's units at the corner's resistor corner and temperature."""
    corner, temp = os.environ["SIGNOFF_RES"], float(os.environ["SIGNOFF_TEMP"])
    print(f"{bench}: paths of {folder / (cell + '.gds')} at res {corner}, {temp:g} C")
    record = load(folder / f"{cell}_metal.json", folder / f"{cell}.gds")
    extracted = counted(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if extracted != record.get(key):
        raise KitError(f"the paths count {record.get(key)} {key}, the extraction {extracted}")
    return record, units(corner, temp)


# Current density

TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LIMITED = ("met1", "met2", "met3", "met4", "met5", "mcon", "via1", "via2", "via3", "via4")
CUTS = ("mcon", "via1", "via2", "via3", "via4")
CURRENTS = Path(__file__).resolve().parent / "dc_currents.json"
# the LEF calls via1 "via"
LEF_NAMES = {"via": "via1"}

# Black's equation, MTTF = A J^-n exp(Ea / kT), carries the kit's 90 C limits to 125 C. The exponent is Black's own
# 2 (Electromigration failure modes in aluminum metallization for semiconductor devices, Proceedings of the IEEE,
# 1969), and 0.7 eV is the activation energy commonly taken for aluminium-copper lines.
BLACK_EXPONENT = 2.0
ACTIVATION_EV = 0.7
RATED_C, WORST_C = 90.0, 125.0
BOLTZMANN_EV = 8.617333e-5


def limits(path=TECH_LEF):
    """The technology LEF's average DC current limit of each metal (mA/um) and cut (mA a cut), at 90 C."""
    text = _read(path)
    found = {}
    for name, body in re.findall(r"(?ms)^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\b", text):
        match = re.search(rf"DCCURRENTDENSITY\s+AVERAGE\s+({NUMBER})\s*;", body)
        name = LEF_NAMES.get(name, name)
        if name in LIMITED and match:
            found[name] = float(match[1])
    missing = [name for name in LIMITED if name not in found]
    if missing:
        raise KitError(f"{path}: no DC current limit for {' '.join(missing)}")
    return found


def derating(exponent=BLACK_EXPONENT, activation=ACTIVATION_EV, rated=RATED_C, worst=WORST_C):
    """The share of the rated current that gives the same lifetime at the worst junction temperature."""
    if exponent <= 0 or activation <= 0:
        raise KitError(f"Black's exponent {exponent} and activation energy {activation} eV must be positive")
    kelvin = 273.15
    return math.exp(-activation * (1 / (rated + kelvin) - 1 / (worst + kelvin)) / (exponent * BOLTZMANN_EV))


def block_currents(cell, path=CURRENTS):
    """Each device's largest DC current in mA for a drawn block, from the committed currents record."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from None
    currents = data.get("blocks", {}).get(cell)
    if not isinstance(currents, dict) or not currents:
        raise KitError(f"{path}: no currents for {cell}")
    if not all(isinstance(value, (int, float)) and value >= 0 and value == value for value in currents.values()):
        raise KitError(f"{path}: a current of {cell} is no number of mA")
    return currents


class Load:
    """A piece's current as shares of its devices' currents: the largest of its alternatives, each a sum of
    device currents times their shares. Sums, scaling and larger() work on it as on a number of mA, so a
    layout script can write what a piece carries before any current is known."""

    def __init__(self, *alternatives):
        kept = []
        for alternative in alternatives or ({},):
            alternative = {name: share for name, share in alternative.items() if share}
            if alternative not in kept:
                kept.append(alternative)
        self.alternatives = kept

    def __add__(self, other):
        if isinstance(other, (int, float)) and other == 0:
            return self
        if not isinstance(other, Load):
            return NotImplemented
        return Load(*({name: first.get(name, 0) + second.get(name, 0) for name in {**first, **second}}
                      for first in self.alternatives for second in other.alternatives))

    __radd__ = __add__

    def __mul__(self, factor):
        if not isinstance(factor, (int, float)) or factor < 0:
            return NotImplemented
        return Load(*({name: share * factor for name, share in alternative.items()}
                      for alternative in self.alternatives))

    __rmul__ = __mul__

    def __truediv__(self, divisor):
        return self * (1 / divisor)

    def __bool__(self):
        return any(self.alternatives)

    def __eq__(self, other):
        return isinstance(other, Load) and self.alternatives == other.alternatives

    def value(self, currents):
        """The piece's current in mA from each device's current in mA."""
        return max(sum(share * currents[name] for name, share in alternative.items())
                   for alternative in self.alternatives)


def larger(*loads):
    """The load that carries whichever of loads is largest; a side that carries nothing may be a plain 0."""
    if all(isinstance(load, (int, float)) for load in loads):
        return max(loads)
    kept = [load for load in loads if not (isinstance(load, (int, float)) and load == 0)]
    if not all(isinstance(load, Load) for load in kept):
        raise KitError(f"loads and currents in mA mixed: {loads}")
    return Load(*(alternative for load in kept for alternative in load.alternatives))


def loads(names):
    """Each named device's load: its own whole current."""
    return {name: Load({name: 1.0}) for name in names}


def carried(pieces):
    """Pieces for the record beside the GDS: each load written as its list of alternatives under carries."""
    written = []
    for piece in pieces:
        load = piece.get("current")
        if not isinstance(load, Load):
            raise KitError(f"a current-density piece carries no device shares: {piece}")
        written.append({**{key: value for key, value in piece.items() if key != "current"},
                        "carries": load.alternatives})
    return written


def piece_currents(pieces, currents):
    """Each recorded piece with its current in mA, the largest of its alternatives' sums of shares of the
    devices' currents. A device without a current, or a share that is no positive number, fails."""
    found = []
    for piece in pieces:
        alternatives = piece.get("carries")
        if not isinstance(alternatives, list) or not alternatives or not all(
                isinstance(alternative, dict) and alternative for alternative in alternatives):
            raise KitError(f"a current-density piece names no devices it carries: {piece}")
        for alternative in alternatives:
            for name, share in alternative.items():
                if name not in currents:
                    raise KitError(f"{piece.get('name')}: no simulated current for {name}")
                if not isinstance(share, (int, float)) or not 0 < share < 1e6:
                    raise KitError(f"{piece.get('name')}: the share of {name} reads {share}")
        kept = {key: piece[key] for key in ("name", "kind", "width", "cuts") if key in piece}
        found.append({**kept, "current": Load(*alternatives).value(currents)})
    return found


def density(pieces, limit=None, derate=None):
    """Each piece with its derated limit in mA and the ratio of its current to it: a layer's limit scales with
    its drawn width in nm, a cut array's with its number of cuts."""
    limit = limit or limits()
    derate = derating() if derate is None else derate
    rated = []
    for piece in pieces:
        kind, current = piece.get("kind"), piece.get("current")
        size = piece.get("cuts") if kind in CUTS else piece.get("width")
        if (kind not in limit or not isinstance(current, (int, float)) or current < 0 or current != current
                or not isinstance(size, (int, float)) or size <= 0):
            raise KitError(f"a current-density piece reads {piece}")
        allowed = limit[kind] * derate * (size if kind in CUTS else size / 1000)
        rated.append({**piece, "limit": allowed, "ratio": current / allowed})
    return rated


def worst(pieces):
    if not pieces:
        raise KitError("no current-density pieces")
    return max(pieces, key=lambda piece: piece["ratio"])


def transistors(netlist, cell):
    """Count the MOS fingers of .subckt CELL by model, width and length (um), leaving out dummies, whose drain
    and source are one net. Sizes may be plain um, as Magic writes them, or carry the kit netlists' u suffix."""
    found = {}
    for line in subcircuit(netlist, cell).splitlines()[1:]:
        words = line.split()
        if len(words) < 6 or not words[0][0] in "xX" or "fet" not in words[5]:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = (round(float(sizes[key][:-1]) / 1000) if sizes[key].endswith("u")
                             else round(float(sizes[key]) * 1000) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise KitError(f"{cell}: a transistor without a readable w and l: {line.strip()}") from None
        if words[1] != words[3]:
            key = f"{words[5]} w={width / 1000:g} l={length / 1000:g}"
            found[key] = found.get(key, 0) + 1
    return found
