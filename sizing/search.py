# Search over the complete loaded network
from dataclasses import dataclass

import numpy as np

from .chain import STABILITY_GROUND, Batch, Design
from .network import db, rollett
from .sweep import PASSIVE_BAND

TOTAL_FINGERS = 60
FINGER_STEP = 10
TARGET_S21_MIN = 15.5
TARGET_S11 = -10.0
TARGET_S22 = -12.0
TARGET_K = 1.3
TARGET_K_GROUND = 1.25
BAND = (2.4e9, 2.5e9)
CENTRE = 2.45e9
PEAK_TOLERANCE = 50e6
FREQUENCIES = tuple(np.linspace(*PASSIVE_BAND))


@dataclass
class Score:
    cost: float
    s21_db: np.ndarray
    s11_db: np.ndarray
    s22_db: np.ndarray
    peak_hz: np.ndarray
    k_min: float
    delta_max: float
    k_ground_min: float = 0.0

    @property
    def spread_db(self):
        return float(self.s21_db.max() - self.s21_db.min())


class Space:
    """Bounds and decoding of the search variables for a stage count."""

    def __init__(self, stages, grounds=()):
        self.stages = stages
        self.grounds = tuple(grounds)

        # Give every stage a whole number of tens of fingers, so that its own replica is exactly a tenth of it
        steps = TOTAL_FINGERS // FINGER_STEP
        bounds = [(0.5, steps - (stages - 1) + 0.49)] * (stages - 1)
        bounds += [(np.log10(200), np.log10(20000))] * stages
        bounds += [(0.5, 10.0)] * stages
        bounds += [(0.02, 5.0)] * stages
        bounds += [(1.0, 10.0), (0.1, 3.0), (0.1, 5.0), (100.0, 2000.0)]
        # stage 1's drain shunt to the RF ground, in pF
        bounds += [(0.0, 0.4)]
        self.bounds = bounds

    def design(self, x):
        x = list(x)
        stages = self.stages
        fingers = [FINGER_STEP * int(round(value)) for value in x[:stages - 1]]
        fingers.append(TOTAL_FINGERS - sum(fingers))
        x = x[stages - 1:]
        feedback = tuple(10 ** value for value in x[:stages])
        inductance = tuple(value * 1e-9 for value in x[stages:2 * stages])
        capacitance = tuple(value * 1e-12 for value in x[2 * stages:3 * stages])
        input_inductance, input_capacitance, output_capacitance, filter_resistance, drain_shunt = x[3 * stages:]
        return Design(tuple(fingers), feedback, inductance, capacitance, input_inductance * 1e-9,
                      input_capacitance * 1e-12, output_capacitance * 1e-12, filter_resistance=filter_resistance,
                      grounds=self.grounds[:stages], drain_shunt=drain_shunt * 1e-12)


class Judge:
    """Figures of a design at the nine points and the two crossings, and the cost that the search lowers."""

    def __init__(self, parts, target_s21=TARGET_S21_MIN, code_31=None):
        self.band = Batch(parts, frequencies=FREQUENCIES)
        self.wide = Batch(parts, frequencies=parts.sweep.wide_frequencies, wide=True)
        # the ground case at code 31, where the stages' gm and so the dip are largest
        high = code_31 or parts
        self.grounded = Batch(high, frequencies=high.sweep.wide_frequencies, wide=True,
                              ground_inductance=STABILITY_GROUND)
        self.target_s21 = target_s21
        frequencies = self.band.frequencies
        self.in_band = (frequencies >= BAND[0] - 1) & (frequencies <= BAND[1] + 1)
        self.centre = int(np.argmin(abs(frequencies - CENTRE)))

    def score(self, design):
        if min(design.fingers) < FINGER_STEP:
            return Score(1e3, np.zeros(1), np.zeros(1), np.zeros(1), np.zeros(1), 0.0, 1.0, 0.0)
        band = self.band.s_parameters(design)
        s21 = db(band[:, self.centre, 1, 0])
        s11 = db(band[:, self.in_band, 0, 0]).max(axis=1)
        s22 = db(band[:, self.in_band, 1, 1]).max(axis=1)
        peak = peak_frequency(self.band.frequencies, db(band[..., 1, 0]))
        k, delta = rollett(self.wide.s_parameters(design))
        k_ground, _ = rollett(self.grounded.s_parameters(design))
        spread = s21.max() - s21.min()
        off_centre = np.maximum(abs(peak - CENTRE) - PEAK_TOLERANCE, 0.0).max() / 50e6
        cost = (spread + 3 * max(0.0, self.target_s21 - s21.min()) + 2 * max(0.0, s11.max() - TARGET_S11)
                + 2 * max(0.0, s22.max() - TARGET_S22) + off_centre + 5 * max(0.0, TARGET_K - k.min())
                + 5 * max(0.0, TARGET_K_GROUND - k_ground.min()))
        return Score(float(cost), s21, s11, s22, peak, float(k.min()), float(delta.max()), float(k_ground.min()))



def peak_frequency(frequencies, gain_db):
    """Frequency of the highest gain on each row, refined by a parabola through the three nearest samples."""
    index = np.clip(np.argmax(gain_db, axis=-1), 1, len(frequencies) - 2)
    rows = np.arange(gain_db.shape[0])
    low, middle, high = gain_db[rows, index - 1], gain_db[rows, index], gain_db[rows, index + 1]
    curvature = low - 2 * middle + high
    shift = np.where(curvature < 0, 0.5 * (low - high) / np.where(curvature < 0, curvature, -1), 0.0)
    step = frequencies[1] - frequencies[0]
    return frequencies[index] + np.clip(shift, -1, 1) * step


def optimise(judge, stages, seed, generations, log=print, grounds=()):
    """Differential evolution over one stage count, with a fixed seed so that the pick repeats."""
    from scipy.optimize import differential_evolution

    space = Space(stages, grounds)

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
