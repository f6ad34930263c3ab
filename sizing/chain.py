# Chain model
from dataclasses import dataclass

import numpy as np

from . import kit
from .network import Network, indefinite

WIRE = 20e-15
BOND_INDUCTANCE = 1e-9
BOND_RESISTANCE = 0.2
DECOUPLING = 100e-12
GROUND_INDUCTANCE = 0.2e-9
GROUND_RESISTANCE = 0.05


@dataclass(frozen=True)
class Design:
    """Sizes of the chain. Capacitances and resistances are typical values at 27 C."""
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

    @property
    def stages(self):
        return len(self.fingers)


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

    def inductor(self, inductance, point, frequency, wide=False):
        table = (self.sweep.passives.inductor_wide if wide else self.sweep.passives.inductor_band)[point]
        index = int(np.argmin(abs(table[0] - frequency)))
        return table[1][index] / (inductance * 1e9)

    def device(self, fingers, point, frequency, wide=False):
        """Two-port Y of a device: the fitted model in band, the measured data on the wide grid."""
        if not wide:
            return self.models.admittance(point, fingers, frequency)
        return self.models.measured(point, fingers, frequency)


def network(design, parts, point, frequency, wide=False):
    """Nodal network of the chain with the rail stand-in and the package ground, ports at rfin and rfout on board
    ground."""
    stages = design.stages
    drains = [f"d{k}" for k in range(1, stages + 1)]
    net = Network(["rfin", "g1", *drains, "rail", "railg", "rfout", "vss"])
    omega = 2 * np.pi * frequency

    # Package ground and the rail: decoupling to vss, and the bond wire to the replica's voltage
    net.shunt("vss", 1 / (GROUND_RESISTANCE + 1j * omega * GROUND_INDUCTANCE))
    net.shunt("rail", 1 / (BOND_RESISTANCE + 1j * omega * BOND_INDUCTANCE))
    net.series("rail", "vss", 1j * omega * parts.mim(DECOUPLING, point))

    # Input match and the filtered gate bias
    net.series("rfin", "g1", 1j * omega * parts.mim(design.input_capacitance, point))
    net.series("rail", "railg", 1 / parts.poly(design.filter_resistance, point))
    net.series("railg", "vss", 1j * omega * parts.mim(design.filter_capacitance, point))
    net.series("railg", "g1", parts.inductor(design.input_inductance, point, frequency, wide))
    net.series("g1", "vss", 1j * omega * WIRE)
    if design.gate_capacitance > 0:
        net.series("g1", "vss", 1j * omega * parts.mim(design.gate_capacitance, point))

    # Stages
    gate = "g1"
    for k, drain in enumerate(drains):
        net.device(gate, drain, parts.device(design.fingers[k], point, frequency, wide), common="vss")
        net.series(drain, gate, 1 / parts.poly(design.feedback[k], point))
        net.series("rail", drain, parts.inductor(design.drain_inductance[k], point, frequency, wide))
        net.series("rail", drain, 1j * omega * parts.mim(design.drain_capacitance[k], point))
        net.series(drain, "vss", 1j * omega * WIRE)
        gate = drain

    # Output match
    net.series(gate, "rfout", 1j * omega * parts.mim(design.output_capacitance, point))
    if design.output_inductance > 0:
        net.series("rfout", "vss", parts.inductor(design.output_inductance, point, frequency, wide))
    return net


def s_parameters(design, parts, point, frequency, wide=False):
    return network(design, parts, point, frequency, wide).s_parameters("rfin", "rfout")


class Batch:
    """The same network, built for every point and frequency at once, for the search."""

    def __init__(self, parts, points=kit.SEARCH_POINTS, frequencies=(2.4e9, 2.45e9, 2.5e9), wide=False):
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
        self.inductor_per_nh = np.array([parts.inductor(1e-9, point, frequency, wide) for point, frequency in cases])
        counts = parts.models.counts
        self.counts = counts
        self.device_per_finger = np.array([[parts.device(n, point, frequency, wide) / n for n in counts]
                                           for point, frequency in cases])
        self.rail = 1 / (BOND_RESISTANCE + 1j * self.omega * BOND_INDUCTANCE)
        self.decoupling = 1j * self.omega * self.mim(DECOUPLING)
        self.ground = 1 / (GROUND_RESISTANCE + 1j * self.omega * GROUND_INDUCTANCE)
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

    def s_parameters(self, design):
        stages = design.stages
        size = stages + 6
        rfin, g1, rail, railg, rfout, vss = 0, 1, stages + 2, stages + 3, stages + 4, stages + 5
        y = np.zeros((len(self.omega), size, size), dtype=complex)
        jw = 1j * self.omega

        def shunt(node, admittance):
            y[:, node, node] += admittance

        def series(a, b, admittance):
            y[:, a, a] += admittance
            y[:, b, b] += admittance
            y[:, a, b] -= admittance
            y[:, b, a] -= admittance

        shunt(vss, self.ground)
        shunt(rail, self.rail)
        series(rail, vss, self.decoupling)
        series(rfin, g1, jw * self.mim(design.input_capacitance))
        series(rail, railg, 1 / self.poly(design.filter_resistance))
        series(railg, vss, jw * self.mim(design.filter_capacitance))
        series(railg, g1, self.inductor_per_nh / (design.input_inductance * 1e9))
        series(g1, vss, jw * WIRE)
        if design.gate_capacitance > 0:
            series(g1, vss, jw * self.mim(design.gate_capacitance))
        gate = g1
        for k in range(stages):
            drain = 2 + k
            full = indefinite(self.device(design.fingers[k]))
            terminals = (gate, drain, vss)
            for row, a in enumerate(terminals):
                for column, b in enumerate(terminals):
                    y[:, a, b] += full[:, row, column]
            series(drain, gate, 1 / self.poly(design.feedback[k]))
            series(rail, drain, self.inductor_per_nh / (design.drain_inductance[k] * 1e9))
            series(rail, drain, jw * self.mim(design.drain_capacitance[k]))
            series(drain, vss, jw * WIRE)
            gate = drain
        series(gate, rfout, jw * self.mim(design.output_capacitance))
        if design.output_inductance > 0:
            series(rfout, vss, self.inductor_per_nh / (design.output_inductance * 1e9))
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
