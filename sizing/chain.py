# Chain model
from dataclasses import dataclass

import numpy as np

from . import kit
from .network import Network, indefinite

WIRE = 20e-15
# The rail's feed at RF: the pass device holds the rail at DC only, so above the loop's bandwidth the rail sees the
# sense resistance into pass_out, which carries the pass device's drain and its wiring (estimated)
FEED_RESISTANCE = 25.0
FEED_CAPACITANCE = 1e-12
DECOUPLING = 100e-12
GROUND_INDUCTANCE = 0.2e-9
GROUND_RESISTANCE = 0.05
STABILITY_GROUND = 0.5e-9

# Metal and cuts from each stage's sources to its ground pin, as layout/ligain_core.py computes them from its shapes at
# the typical corner and 27 C (0.091 ohm for each stage, one island pattern for both)
SOURCE_METAL = (0.09, 0.09)


@dataclass(frozen=True)
class Design:
    """Sizes of the chain. Capacitances and resistances are typical values at 27 C.

    grounds names the ground pin of each stage's sources, so (0, 0) shares one pin and (0, 1) gives each stage its
    own. The gate filter, stage 1's drain shunt and the poly bodies return to the first stage's pin, where the RF network's
    substrate is tapped."""
    fingers: tuple
    feedback: tuple
    drain_inductance: tuple
    drain_capacitance: tuple
    input_inductance: float
    input_capacitance: float
    output_capacitance: float
    output_inductance: float = 0.0
    gate_capacitance: float = 0.0
    filter_resistance: float = 200.0
    filter_capacitance: float = 10e-12
    grounds: tuple = ()
    drain_shunt: float = 0.0

    @property
    def stages(self):
        return len(self.fingers)

    @property
    def pins(self):
        """Ground pin of each stage, one shared pin when none is given."""
        return tuple(self.grounds) if self.grounds else (0,) * self.stages


class Parts:
    """Element values at each point, from the two-port sweep and the passive probes."""

    def __init__(self, sweep, models):
        self.sweep = sweep
        self.models = models
        self.typical = kit.Point("tt", "typ", 27)

    def mim_side(self, capacitance):
        area, edge = self.sweep.passives.mim_area[self.typical], self.sweep.passives.mim_edge[self.typical]
        return max(np.sqrt(capacitance / area) - edge, 0.0)

    def mim(self, capacitance, point):
        side = self.mim_side(capacitance)
        return self.sweep.passives.mim_area[point] * (side + self.sweep.passives.mim_edge[point]) ** 2

    def poly_length(self, resistance):
        return resistance / self.sweep.passives.poly_per_um[self.typical]

    def poly(self, resistance, point):
        return self.sweep.passives.poly_per_um[point] * self.poly_length(resistance)

    def body(self, resistance, point):
        """Capacitance from a poly resistor's body to the substrate, by the kit's coefficient."""
        return self.sweep.passives.poly_body_per_um[point] * self.poly_length(resistance)

    def inductor(self, inductance, point, frequency, wide=False):
        table = (self.sweep.passives.inductor_wide if wide else self.sweep.passives.inductor_band)[point]
        index = int(np.argmin(abs(table[0] - frequency)))
        return table[1][index] / (inductance * 1e9)

    def device(self, fingers, point, frequency, wide=False):
        """Two-port Y of a device: the fitted model in band, the measured data on the wide grid."""
        if not wide:
            return self.models.admittance(point, fingers, frequency)
        return self.models.measured(point, fingers, frequency)


def nodes(design):
    stages = design.stages
    names = ["rfin", "g1", *[f"d{k}" for k in range(1, stages + 1)], "rail", "railg", "rfout", "vss"]
    names += [f"s{k}" for k in range(1, stages + 1)]
    names += [f"pin{pin}" for pin in sorted(set(design.pins))]
    return names


def elements(design):
    """The chain as drawn, each element as (kind, first node, second node or None for board ground, value)."""
    stages = design.stages
    drains = [f"d{k}" for k in range(1, stages + 1)]
    pins = design.pins
    substrate = f"pin{pins[0]}"
    items = []

    def poly(a, b, resistance):
        # Split the body half to each end, as the kit's own poly models do
        items.append(("poly", a, b, resistance))
        items.append(("body", a, substrate, resistance / 2))
        items.append(("body", b, substrate, resistance / 2))

    # Package grounds, and the rail with its feed and its decoupling on vss
    items.append(("ground", "vss", None, 1))
    for pin in sorted(set(pins)):
        items.append(("ground", f"pin{pin}", None, 1))
    items.append(("feed", "rail", None, 1))
    items.append(("mim", "rail", "vss", DECOUPLING))

    # Input match and the filtered gate bias
    items.append(("mim", "rfin", "g1", design.input_capacitance))
    items.append(("poly", "rail", "railg", design.filter_resistance))
    items.append(("mim", "railg", substrate, design.filter_capacitance))
    items.append(("coil", "railg", "g1", design.input_inductance))
    items.append(("wire", "g1", substrate, WIRE))
    if design.gate_capacitance > 0:
        items.append(("mim", "g1", substrate, design.gate_capacitance))

    # Stages, each source through its own metal to its pin
    gate = "g1"
    for k, drain in enumerate(drains):
        source = f"s{k + 1}"
        items.append(("device", gate, drain, (source, design.fingers[k])))
        items.append(("metal", source, f"pin{pins[k]}", SOURCE_METAL[min(k, len(SOURCE_METAL) - 1)]))
        poly(drain, gate, design.feedback[k])
        items.append(("coil", "rail", drain, design.drain_inductance[k]))
        items.append(("mim", "rail", drain, design.drain_capacitance[k]))
        items.append(("wire", drain, substrate, WIRE))
        # Part of stage 1's tank capacitance returned to the RF ground instead of the rail: it holds K with the
        # shared ground's inductance at 0.5 nH, where the chain is otherwise unstable near 4 GHz, and puts no
        # resistor on the input gate
        if k == 0 and design.drain_shunt > 0:
            items.append(("mim", drain, substrate, design.drain_shunt))
        gate = drain

    # Output match
    items.append(("mim", gate, "rfout", design.output_capacitance))
    if design.output_inductance > 0:
        items.append(("coil", "rfout", None, design.output_inductance))
    return items


def network(design, parts, point, frequency, wide=False, ground_inductance=GROUND_INDUCTANCE):
    """Nodal network of the chain with the rail stand-in and the package grounds, ports at rfin and rfout on board
    ground."""
    net = Network(nodes(design))
    omega = 2 * np.pi * frequency
    for kind, a, b, value in elements(design):
        if kind == "device":
            source, fingers = value
            net.device(a, b, parts.device(fingers, point, frequency, wide), common=source)
            continue
        admittance = {
            "ground": lambda: 1 / (GROUND_RESISTANCE + 1j * omega * ground_inductance),
            "feed": lambda: 1 / (FEED_RESISTANCE + 1 / (1j * omega * FEED_CAPACITANCE)),
            "mim": lambda: 1j * omega * parts.mim(value, point),
            "wire": lambda: 1j * omega * value,
            "poly": lambda: 1 / parts.poly(value, point),
            "body": lambda: 1j * omega * parts.body(value, point),
            "metal": lambda: 1 / value,
            "coil": lambda: parts.inductor(value, point, frequency, wide),
        }[kind]()
        if b is None:
            net.shunt(a, admittance)
        else:
            net.series(a, b, admittance)
    return net


def s_parameters(design, parts, point, frequency, wide=False, ground_inductance=GROUND_INDUCTANCE):
    return network(design, parts, point, frequency, wide, ground_inductance).s_parameters("rfin", "rfout")


class Batch:
    """The same network, built for every point and frequency at once, for the search."""

    def __init__(self, parts, points=kit.SEARCH_POINTS, frequencies=(2.4e9, 2.45e9, 2.5e9), wide=False,
                 ground_inductance=GROUND_INDUCTANCE):
        self.parts = parts
        self.points = tuple(points)
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.wide = wide
        cases = [(point, frequency) for point in self.points for frequency in self.frequencies]
        self.omega = np.array([2 * np.pi * frequency for _, frequency in cases])
        passives = parts.sweep.passives
        self.mim_area = np.array([passives.mim_area[point] for point, _ in cases])
        self.mim_edge = np.array([passives.mim_edge[point] for point, _ in cases])
        self.poly_per_um = np.array([passives.poly_per_um[point] for point, _ in cases])
        self.body_per_um = np.array([passives.poly_body_per_um[point] for point, _ in cases])
        self.inductor_per_nh = np.array([parts.inductor(1e-9, point, frequency, wide) for point, frequency in cases])
        counts = parts.models.counts
        self.counts = counts
        self.device_per_finger = np.array([[parts.device(n, point, frequency, wide) / n for n in counts]
                                           for point, frequency in cases])
        self.feed = 1 / (FEED_RESISTANCE + 1 / (1j * self.omega * FEED_CAPACITANCE))
        self.ground = 1 / (GROUND_RESISTANCE + 1j * self.omega * ground_inductance)
        self.shape = (len(self.points), len(self.frequencies))

    def mim(self, capacitance):
        side = self.parts.mim_side(capacitance)
        return self.mim_area * (side + self.mim_edge) ** 2

    def poly(self, resistance):
        return self.poly_per_um * self.parts.poly_length(resistance)

    def device(self, fingers):
        counts = self.counts
        fingers = float(np.clip(fingers, counts[0], counts[-1]))
        upper = min(max(int(np.searchsorted(counts, fingers)), 1), len(counts) - 1)
        low, high = counts[upper - 1], counts[upper]
        share = (fingers - low) / (high - low)
        return fingers * ((1 - share) * self.device_per_finger[:, upper - 1] + share * self.device_per_finger[:, upper])

    def admittance(self, kind, value):
        jw = 1j * self.omega
        if kind == "ground":
            return self.ground
        if kind == "feed":
            return self.feed
        if kind == "mim":
            return jw * self.mim(value)
        if kind == "wire":
            return jw * value
        if kind == "poly":
            return 1 / self.poly(value)
        if kind == "body":
            return jw * self.body_per_um * self.parts.poly_length(value)
        if kind == "metal":
            return np.full(len(self.omega), 1 / value, dtype=complex)
        if kind == "coil":
            return self.inductor_per_nh / (value * 1e9)
        raise ValueError(f"unknown element {kind}")

    def s_parameters(self, design):
        names = nodes(design)
        index = {name: number for number, name in enumerate(names)}
        size = len(names)
        y = np.zeros((len(self.omega), size, size), dtype=complex)
        for kind, a, b, value in elements(design):
            if kind == "device":
                source, fingers = value
                full = indefinite(self.device(fingers))
                terminals = (index[a], index[b], index[source])
                for row, first in enumerate(terminals):
                    for column, second in enumerate(terminals):
                        y[:, first, second] += full[:, row, column]
                continue
            admittance = self.admittance(kind, value)
            first = index[a]
            y[:, first, first] += admittance
            if b is not None:
                second = index[b]
                y[:, second, second] += admittance
                y[:, first, second] -= admittance
                y[:, second, first] -= admittance
        rfin, rfout = index["rfin"], index["rfout"]
        z0 = 50.0
        y[:, rfin, rfin] += 1 / z0
        y[:, rfout, rfout] += 1 / z0
        excitation = np.zeros((len(self.omega), size, 2), dtype=complex)
        excitation[:, rfin, 0] = 1
        excitation[:, rfout, 1] = 1
        z = np.linalg.solve(y, excitation)
        s = np.empty((len(self.omega), 2, 2), dtype=complex)
        s[:, 0, 0] = 2 * z[:, rfin, 0] / z0 - 1
        s[:, 0, 1] = 2 * z[:, rfin, 1] / z0
        s[:, 1, 0] = 2 * z[:, rfout, 0] / z0
        s[:, 1, 1] = 2 * z[:, rfout, 1] / z0 - 1
        return s.reshape(*self.shape, 2, 2)
