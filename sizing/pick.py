# Drawable values and the pick file
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import kit, sweep
from .chain import DECOUPLING

REPLICA_CURRENT = 0.6e-3
REPLICA_RATIO = 10
INDUCTANCE_STEP = 0.05e-9
SIDE_STEP = 0.1
LENGTH_STEP = 0.1
MAX_INDUCTANCE = 10e-9


def _round(value, step):
    return float(np.round(value / step) * step)


def quantised(design, parts):
    """Snap the design to drawable steps: coils in 0.05 nH, MIM sides and poly lengths in 0.1 um."""
    def mim(capacitance):
        if capacitance <= 0:
            return 0.0
        side = _round(parts.mim_side(capacitance), SIDE_STEP)
        return _mim_value(parts, side)

    def poly(resistance):
        length = _round(parts.poly_length(resistance), LENGTH_STEP)
        return length * parts.sweep.passives.poly_per_um[parts.typical]

    def coil(inductance):
        return min(_round(inductance, INDUCTANCE_STEP), MAX_INDUCTANCE) if inductance > 0 else 0.0

    return replace(design,
                   feedback=tuple(poly(value) for value in design.feedback),
                   drain_inductance=tuple(coil(value) for value in design.drain_inductance),
                   drain_capacitance=tuple(mim(value) for value in design.drain_capacitance),
                   input_inductance=coil(design.input_inductance),
                   input_capacitance=mim(design.input_capacitance),
                   output_capacitance=mim(design.output_capacitance),
                   output_inductance=coil(design.output_inductance),
                   gate_capacitance=mim(design.gate_capacitance),
                   filter_resistance=poly(design.filter_resistance),
                   filter_capacitance=mim(design.filter_capacitance),
                   drain_shunt=mim(design.drain_shunt))


def _mim_value(parts, side):
    passives = parts.sweep.passives
    return passives.mim_area[parts.typical] * (side + passives.mim_edge[parts.typical]) ** 2


def coil_resistance_per_nh(parts):
    """DC resistance of the inductor cell per nH at 27 C, read at the lowest swept frequency."""
    frequencies, admittance = parts.sweep.passives.inductor_wide[parts.typical]
    return float((1 / admittance[0]).real)


def gate_deficits(design, parts):
    """How far each stage's gate sits below the rail at 27 C, from the coils' metal and the chain's DC currents."""
    stages = design.stages
    per_nh = coil_resistance_per_nh(parts)
    currents = [sweep.DENSITY * sweep.FINGER_WIDTH * fingers for fingers in design.fingers]

    # Nodes: railg, g1, d1..dN, with the rail as the reference
    size = 2 + stages
    g = np.zeros((size, size))
    injected = np.zeros(size)

    def branch(a, b, conductance):
        for node in (a, b):
            if node is not None:
                g[node, node] += conductance
        if a is not None and b is not None:
            g[a, b] -= conductance
            g[b, a] -= conductance

    branch(None, 0, 1 / parts.poly(design.filter_resistance, parts.typical))
    branch(0, 1, 1 / (per_nh * design.input_inductance * 1e9))
    gate = 1
    for k in range(stages):
        drain = 2 + k
        branch(None, drain, 1 / (per_nh * design.drain_inductance[k] * 1e9))
        branch(drain, gate, 1 / parts.poly(design.feedback[k], parts.typical))
        injected[drain] -= currents[k]
        gate = drain
    voltages = np.linalg.solve(g, injected)
    gates = [voltages[1]] + [voltages[2 + k] for k in range(stages - 1)]
    drains = [voltages[2 + k] for k in range(stages)]
    return [-value for value in gates], [-value for value in drains]


def replica_fingers(design):
    return tuple(fingers // REPLICA_RATIO for fingers in design.fingers)


def compensation(design, parts):
    """First guess of each replica's series metal: its stage's gate deficit at the replica's share of the current."""
    deficits, _ = gate_deficits(design, parts)
    shares = np.array(design.fingers, dtype=float) / sum(design.fingers)
    return tuple(float(deficit / (share * REPLICA_CURRENT)) for deficit, share in zip(deficits, shares))


def metal4_length(parts, resistance):
    """Length of the 0.4 um met4 resistor with this resistance at tt and 27 C."""
    return resistance / parts.sweep.passives.metal4_per_um[parts.typical]


def write(path, design, parts, compensation_ohm, score, checked=None):
    lines = ["# ligain sizing pick", f"stages = {design.stages}", f"finger_width_um = {sweep.FINGER_WIDTH:g}",
             f"length_um = {sweep.LENGTH:g}", f"density_ua_per_um = {sweep.DENSITY * 1e6:g}",
             f"metal4_width_um = {sweep.METAL4_WIDTH:g}"]
    for k, fingers in enumerate(design.fingers, 1):
        lines.append(f"fingers_{k} = {fingers}")
    lines.append(f"replica_fingers = {sum(replica_fingers(design))}")
    for k, (fingers, ohms) in enumerate(zip(replica_fingers(design), compensation_ohm), 1):
        lines.append(f"replica_{k}_fingers = {fingers}")
        lines.append(f"compensation_{k}_ohm = {ohms:.1f}")
        lines.append(f"compensation_{k}_length_um = {metal4_length(parts, ohms):.0f}")
    for k in range(design.stages):
        lines.append(f"feedback_{k + 1}_length_um = {parts.poly_length(design.feedback[k]):.1f}")
        lines.append(f"drain_inductance_{k + 1}_nh = {design.drain_inductance[k] * 1e9:.2f}")
        lines.append(f"drain_mim_{k + 1}_side_um = {parts.mim_side(design.drain_capacitance[k]):.1f}")
    lines += [f"poly_width_um = {sweep.POLY_WIDTH:g}",
              f"input_inductance_nh = {design.input_inductance * 1e9:.2f}",
              f"input_mim_side_um = {parts.mim_side(design.input_capacitance):.1f}",
              f"output_mim_side_um = {parts.mim_side(design.output_capacitance):.1f}",
              f"output_inductance_nh = {design.output_inductance * 1e9:.2f}",
              f"filter_length_um = {parts.poly_length(design.filter_resistance):.1f}",
              f"filter_mim_side_um = {parts.mim_side(design.filter_capacitance):.1f}",
              f"drain_shunt_mim_side_um = {parts.mim_side(design.drain_shunt):.1f}",
              f"decoupling_mim_side_um = {parts.mim_side(DECOUPLING):.1f}"]
    lines.append("# model figures at the nine points and the two crossings")
    for point, s21, s11, s22, peak in zip(kit.SEARCH_POINTS, score.s21_db, score.s11_db, score.s22_db, score.peak_hz):
        name = f"model_{label(point)}"
        lines.append(f"{name}_s21_db = {s21:.2f}")
        lines.append(f"{name}_s11_db = {s11:.2f}")
        lines.append(f"{name}_s22_db = {s22:.2f}")
        lines.append(f"{name}_peak_ghz = {peak * 1e-9:.3f}")
    lines += [f"model_spread_db = {score.spread_db:.2f}", f"model_k_min = {score.k_min:.2f}",
              f"model_delta_max = {score.delta_max:.4f}", f"model_k_ground_min = {score.k_ground_min:.2f}",
              f"stage_grounds = {len(set(design.pins))}"]
    if checked:
        lines.append("# transistor check of the pick at the nine points and the two crossings")
        lines += [f"{key} = {value}" for key, value in checked.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def label(point):
    """A point's name in the pick file: process, the passive corner where it is crossed, and temperature."""
    corner = "" if point.rescap == kit.PASSIVES[point.process] else f"_{point.rescap}"
    temp = f"m{-point.temp:g}" if point.temp < 0 else f"{point.temp:g}"
    return f"{point.process}{corner}_{temp}"


def read(path):
    """The pick file as a dict of numbers."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sizing pick at {path}; run make sizing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, separator, value = line.partition("=")
        if not separator:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        values[key.strip()] = float(value)
    return values
