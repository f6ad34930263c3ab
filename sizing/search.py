# Search over the complete loaded network
from dataclasses import dataclass

import numpy as np

from .chain import Batch, Design
from .network import db

TOTAL_FINGERS = 60
MIN_FINGERS = 4
TARGET_S21_MIN = 14.0
TARGET_S11 = -10.0
TARGET_K = 1.3


@dataclass
class Score:
    cost: float
    s21_db: np.ndarray
    s11_db: np.ndarray
    k_min: float
    delta_max: float

    @property
    def spread_db(self):
        return float(self.s21_db.max() - self.s21_db.min())


class Space:
    """Bounds and decoding of the search variables for a stage count."""

    def __init__(self, stages):
        self.stages = stages
        bounds = [(MIN_FINGERS, TOTAL_FINGERS - MIN_FINGERS * (stages - 1))] * (stages - 1)
        bounds += [(np.log10(200), np.log10(20000))] * stages
        bounds += [(0.5, 10.0)] * stages
        bounds += [(0.02, 5.0)] * stages
        bounds += [(1.0, 10.0), (0.1, 3.0), (0.1, 5.0), (1.0, 12.0), (100.0, 2000.0)]
        self.bounds = bounds

    def design(self, x):
        x = list(x)
        stages = self.stages
        fingers = [int(round(value)) for value in x[:stages - 1]]
        fingers.append(TOTAL_FINGERS - sum(fingers))
        x = x[stages - 1:]
        feedback = tuple(10 ** value for value in x[:stages])
        inductance = tuple(value * 1e-9 for value in x[stages:2 * stages])
        capacitance = tuple(value * 1e-12 for value in x[2 * stages:3 * stages])
        input_inductance, input_capacitance, output_capacitance, output_inductance, filter_resistance = x[3 * stages:]
        return Design(tuple(fingers), feedback, inductance, capacitance, input_inductance * 1e-9,
                      input_capacitance * 1e-12, output_capacitance * 1e-12,
                      output_inductance * 1e-9 if output_inductance < 10 else 0.0,
                      filter_resistance=filter_resistance)


class Judge:
    """Figures of a design at the nine points, and the cost that the search lowers."""

    def __init__(self, parts, target_s21=TARGET_S21_MIN):
        self.band = Batch(parts)
        self.wide = Batch(parts, frequencies=parts.sweep.wide_frequencies, wide=True)
        self.target_s21 = target_s21

    def score(self, design):
        if min(design.fingers) < MIN_FINGERS:
            return Score(1e3, np.zeros(1), np.zeros(1), 0.0, 1.0)
        band = self.band.s_parameters(design)
        s21 = db(band[:, 1, 1, 0])
        s11 = db(band[:, :, 0, 0]).max(axis=1)
        wide = self.wide.s_parameters(design)
        delta = wide[..., 0, 0] * wide[..., 1, 1] - wide[..., 0, 1] * wide[..., 1, 0]
        k = (1 - abs(wide[..., 0, 0]) ** 2 - abs(wide[..., 1, 1]) ** 2 + abs(delta) ** 2) / (
            2 * abs(wide[..., 0, 1] * wide[..., 1, 0]))
        spread = s21.max() - s21.min()
        cost = (spread + 3 * max(0.0, self.target_s21 - s21.min()) + 2 * max(0.0, s11.max() - TARGET_S11)
                + 5 * max(0.0, TARGET_K - k.min()))
        return Score(float(cost), s21, s11, float(k.min()), float(abs(delta).max()))


def optimise(judge, stages, seed, generations, log=print):
    """Differential evolution over one stage count, with a fixed seed so that the pick repeats."""
    from scipy.optimize import differential_evolution

    space = Space(stages)

    def cost(x):
        return judge.score(space.design(x)).cost

    best = {"cost": np.inf}

    def progress(x, convergence=None):
        value = cost(x)
        if value < best["cost"] - 0.01:
            best["cost"] = value
            log(f"    {stages} stages: cost {value:.2f}")

    result = differential_evolution(cost, space.bounds, seed=seed, maxiter=generations, popsize=10, tol=1e-8,
                                    polish=False, updating="immediate", init="sobol", callback=progress)
    return space.design(result.x)
