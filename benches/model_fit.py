# Fit of the real-number model's parameters

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares


class FitError(RuntimeError):
    pass


def tag(temperature):
    return str(temperature).replace("-", "m")


def value(values, name):
    if name not in values:
        raise FitError(f"block runs gave no {name}")
    number = values[name]
    if not math.isfinite(number):
        raise FitError(f"{name} is not finite")
    return number


def chain_ma(values, prefix):
    return value(values, f"{prefix}_stage1") + value(values, f"{prefix}_stage2")


def quadratic_drift(temperatures, ratios):
    """Linear and square coefficients of ratio - 1 against temperature - 27 C, through 27 C exactly."""
    delta = np.asarray(temperatures, dtype=float) - 27.0
    rise = np.asarray(ratios, dtype=float) - 1.0
    keep = delta != 0
    if keep.sum() < 2:
        raise FitError("a drift needs two temperatures besides 27 C")
    matrix = np.column_stack([delta[keep], delta[keep] ** 2])
    linear, square = np.linalg.lstsq(matrix, rise[keep], rcond=None)[0]
    return float(linear), float(square)


def bias(values, codes, temperatures, trim_supply=1.8):
    """DAC units, chain current per unit, drift, supply slope and the trip point."""
    low, high = chain_ma(values, "trim_0"), chain_ma(values, "trim_31")
    if not high > low > 0:
        raise FitError(f"chain current does not rise with the code ({low:.4g} to {high:.4g} mA)")
    unit = (high - low) / 31
    sense_low, sense_high = value(values, "trim_0_sense"), value(values, "trim_31_sense")
    if not sense_low < 0 < sense_high:
        raise FitError(f"the trip point lies outside codes 0 to 31 (sense {sense_low:.4g} to {sense_high:.4g} V)")
    trip = low + (high - low) * (-sense_low) / (sense_high - sense_low)

    ratios = []
    for temperature in temperatures:
        ratios.append(np.mean([chain_ma(values, f"grid_{code}_{tag(temperature)}") / chain_ma(values, f"grid_{code}_27")
                               for code in codes]))
    linear, square = quadratic_drift(temperatures, ratios)

    supplies = {supply: chain_ma(values, f"supply_{round(supply * 100)}") for supply in (1.62, 1.8, 1.98)}
    slope = (supplies[1.98] - supplies[1.62]) / (0.36 * supplies[trim_supply])
    return {"unit_ma": unit, "fixed_units": low / unit, "drift_linear": linear, "drift_square": square,
            "supply_slope": slope, "trip_ma": trip}


def sense_slope(values):
    """Sense drop per mA of chain current, in volts, between codes 0 and 31 in test mode."""
    low, high = chain_ma(values, "trim_0"), chain_ma(values, "trim_31")
    rise = value(values, "trim_31_sense") - value(values, "trim_0_sense")
    if not (high > low and rise > 0):
        raise FitError("the sense drop does not rise with the chain current")
    return rise / (high - low)


def gm_law(currents_ma, temperatures, gm, reference_ma):
    """gm = gm_ref (I / I_ref)^a ((T + 273.15) / 300.15)^-b, in logarithms."""
    currents = np.asarray(currents_ma, dtype=float)
    kelvin = (np.asarray(temperatures, dtype=float) + 273.15) / 300.15
    gm = np.asarray(gm, dtype=float)
    if (currents <= 0).any() or (gm <= 0).any():
        raise FitError("gm and current must be positive")
    matrix = np.column_stack([np.ones_like(currents), np.log(currents / reference_ma), -np.log(kelvin)])
    solution, *_ = np.linalg.lstsq(matrix, np.log(gm), rcond=None)
    return float(np.exp(solution[0])), float(solution[1]), float(solution[2])


def stage_gain(gm, feedback, load):
    """Voltage gain of a common-source stage with shunt feedback into a resistive load."""
    return (gm - 1 / feedback) / (load + 1 / feedback)


class Model:
    """The model's S21 equations in numpy, the same as in the SystemVerilog model."""

    def __init__(self, parameters):
        self.p = parameters

    def settled_ma(self, code, temperature, supply):
        p = self.p
        delta = temperature - 27.0
        return (p["unit_ma"] * (p["fixed_units"] + code) * (1 + p["drift_linear"] * delta + p["drift_square"] * delta ** 2)
                * (1 + p["supply_slope"] * (supply - 1.8)))

    def s21_db(self, current_ma, temperature):
        p = self.p
        delta = temperature - 27.0
        kelvin = (temperature + 273.15) / 300.15
        gm, feedback = [], []
        for k in (1, 2):
            stage = p[f"share{k}"] * current_ma
            gm.append(p[f"gm{k}_reference"] * (stage / p[f"reference{k}_ma"]) ** p["gm_exponent"]
                      * kelvin ** (-p["gm_temperature_exponent"]))
            feedback.append(1 / (p[f"feedback{k}_ohm"] * (1 + p["feedback_linear"] * delta + p["feedback_square"] * delta ** 2)))
        scale = 1 + p["load_linear"] * delta
        load1, load2 = (p[name] * scale for name in ("load1_siemens", "load2_siemens"))

        # Stage 2 into its load, then stage 1 into its load and stage 2's Miller input
        gain2 = (gm[1] - feedback[1]) / (load2 + feedback[1])
        gain1 = (gm[0] - feedback[0]) / (load1 + feedback[0] + feedback[1] * (1 + gain2))
        return p["match_db"] + 20 * np.log10(gain1 * gain2)


def loads(parameters, currents_ma, temperatures, s21_db):
    """Gate node and tuned loads, their temperature slope and the matches, from S21 over the grid."""
    currents = np.asarray(currents_ma, dtype=float)
    temperatures = np.asarray(temperatures, dtype=float)
    measured = np.asarray(s21_db, dtype=float)
    names = ("match_db", "load1_siemens", "load2_siemens", "load_linear")

    def residual(x):
        return Model(dict(parameters, **dict(zip(names, x)))).s21_db(currents, temperatures) - measured

    # Once the package ground is in the chain the loads settle on their bounds, where the default
    # trust-region method can crawl without converging, so the box method is tried after it.
    start = np.array([0.0, 0.005, 0.005, 0.0])
    for method in ("trf", "dogbox"):
        result = least_squares(residual, start, bounds=([-80, 0, 0, -0.02], [80, 1.0, 1.0, 0.02]), method=method)
        if result.success:
            break
    else:
        raise FitError(f"the load fit did not converge: {result.message}")
    return dict(zip(names, (float(x) for x in result.x))), float(np.max(np.abs(result.fun)))


def feedback(values, stage, temperatures):
    """A feedback resistor at 27 C and its drift, from the resistor run alone."""
    resistances = [value(values, f"feedback{stage}_{tag(t)}_ohm") for t in temperatures]
    if 27 not in temperatures or min(resistances) <= 0:
        raise FitError(f"feedback resistor {stage} needs a positive value at 27 C")
    nominal = resistances[list(temperatures).index(27)]
    return nominal, quadratic_drift(temperatures, [r / nominal for r in resistances])


def parameters(values, codes, temperatures, device_count, reference_ma):
    """Every parameter of the model from the block runs of one corner, and the largest S21 residual of the fit."""
    result = bias(values, codes, temperatures)

    # Stage shares over the grid
    grid = [f"grid_{code}_{tag(t)}" for code in codes for t in temperatures]
    for stage in (1, 2):
        result[f"share{stage}"] = float(np.mean([value(values, f"{point}_stage{stage}") / chain_ma(values, point)
                                                 for point in grid]))

    # gm of the gain device over current and temperature
    currents, device_temperatures, gm = [], [], []
    for index in range(device_count):
        for t in temperatures:
            currents.append(value(values, f"device_{index}_{tag(t)}_ma"))
            device_temperatures.append(t)
            gm.append(value(values, f"device_{index}_{tag(t)}_gm"))
    gm_reference, exponent, temperature_exponent = gm_law(currents, device_temperatures, gm, reference_ma)
    for stage in (1, 2):
        result[f"reference{stage}_ma"] = reference_ma
        result[f"gm{stage}_reference"] = gm_reference
    result["gm_exponent"] = exponent
    result["gm_temperature_exponent"] = temperature_exponent

    # Feedback resistors, one card, so their mean drift serves both
    drifts = []
    for stage in (1, 2):
        result[f"feedback{stage}_ohm"], drift = feedback(values, stage, temperatures)
        drifts.append(drift)
    result["feedback_linear"] = float(np.mean([d[0] for d in drifts]))
    result["feedback_square"] = float(np.mean([d[1] for d in drifts]))

    # Loads and matches from S21 over the grid
    fitted, residual = loads(result, [chain_ma(values, point) for point in grid],
                             [t for code in codes for t in temperatures],
                             [value(values, f"{point}_s21") for point in grid])
    result.update(fitted)
    return result, residual


def read_columns(path, names):
    """Columns of a file that ngspice's wrdata writes with one scale and the vector names on top."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"missing data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FitError(f"{path} holds too few rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise FitError(f"{path} has no column {' '.join(missing)}")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise FitError(f"garbled row in {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise FitError(f"{path} has rows of unequal length")
    if not np.isfinite(table).all():
        raise FitError(f"{path} holds values that are not finite")
    return {name: table[:, header.index(name.lower())] for name in names}


def crossing(scale, signal, level, rising, start=None):
    """Where the signal first passes the level in the given direction after start, interpolated."""
    scale = np.asarray(scale, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    begin = 0 if start is None else int(np.searchsorted(scale, start))
    for index in range(max(begin, 1), len(scale)):
        before, after = signal[index - 1], signal[index]
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            return float(scale[index - 1] + (scale[index] - scale[index - 1]) * before / (before - after))
    return None


def comparator_offset(difference, output, half):
    """Input difference at which the output rises through half the supply, from a DC sweep."""
    output = np.asarray(output, dtype=float)
    if not output[0] < half < output[-1]:
        raise FitError(f"the comparator's output does not rise through {half:.3g} V over the sweep")
    return crossing(difference, output, half, rising=True)


def decision_delay(time, output, step_time, half, rising):
    """Time from an input step to the output's crossing of half the supply."""
    found = crossing(time, output, half, rising, start=step_time)
    if found is None:
        raise FitError(f"the comparator made no {'rising' if rising else 'falling'} decision after {step_time:.4g} s")
    return found - step_time


def settling(time, signal, step_time, end, tolerance, final_span):
    """Settling time of a step to a tolerance of its final value, and the time constant of the
    first-order response that reaches the same tolerance at the same time."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = (time <= step_time) & (time >= step_time - final_span)
    after = (time > end - final_span) & (time <= end)
    if before.sum() < 1 or after.sum() < 2:
        raise FitError(f"too few points around the step at {step_time:.4g} s")
    start, final = float(np.mean(signal[before])), float(np.mean(signal[after]))
    band = tolerance * abs(final)
    if abs(final - start) < 10 * band:
        raise FitError(f"no step at {step_time:.4g} s ({start:.6g} to {final:.6g})")

    # Last sample outside the band, and the point where it enters the band for good
    window = (time > step_time) & (time <= end)
    times, error = time[window], np.abs(signal[window] - final) - band
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        raise FitError(f"the step at {step_time:.4g} s has no sample outside its band")
    last = outside[-1]
    if times[last] > end - final_span:
        raise FitError(f"the step at {step_time:.4g} s has not settled by {end:.4g} s")
    entered = times[last] + (times[last + 1] - times[last]) * error[last] / (error[last] - error[last + 1])
    settle = float(entered - step_time)
    return settle, settle / math.log(abs(final - start) / band)


def timing(offset_v, volts_per_ma, steps, decisions):
    """The model's offset as a current, and its timing from the slowest step and the slowest decision.
    steps holds (settling time, time constant) pairs in seconds, decisions delays in seconds."""
    if not steps or not decisions:
        raise FitError("the timing needs at least one step and one decision")
    if not volts_per_ma > 0:
        raise FitError("the sense slope must be positive")
    if min(decisions) <= 0 or min(tau for _, tau in steps) <= 0:
        raise FitError("a decision delay or time constant is not positive")
    return {"offset_ma": offset_v / volts_per_ma, "settle_ns": 1e9 * max(tau for _, tau in steps),
            "decision_ns": 1e9 * max(decisions)}


def write_parameters(path, parameters, title=None):
    with open(path, "w") as file:
        if title:
            file.write(f"# {title}\n")
        for name, number in parameters.items():
            file.write(f"{name} {number:.9g}\n")


PARAMETER_NAMES = (
    "unit_ma", "fixed_units", "drift_linear", "drift_square", "supply_slope", "trip_ma", "offset_ma", "settle_ns",
    "decision_ns", "share1", "share2", "reference1_ma", "reference2_ma", "gm1_reference", "gm2_reference",
    "gm_exponent", "gm_temperature_exponent", "feedback1_ohm", "feedback2_ohm", "feedback_linear", "feedback_square",
    "load1_siemens", "load2_siemens", "load_linear", "match_db")


def read_parameters(path):
    """A parameter file of the model: a title line, then one name and value a line, every name once."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"missing parameter file {path}")
    parameters = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in PARAMETER_NAMES:
            raise FitError(f"unparsed line in {path}: {line.strip()}")
        if words[0] in parameters:
            raise FitError(f"{words[0]} given twice in {path}")
        try:
            number = float(words[1])
        except ValueError as error:
            raise FitError(f"unparsed value in {path}: {line.strip()}") from error
        if not math.isfinite(number):
            raise FitError(f"{words[0]} is not finite in {path}")
        parameters[words[0]] = number
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise FitError(f"{path} lacks {' '.join(missing)}")
    return parameters


def model_output(text):
    """Trim code, trimmed current and the temperature sweep that the model's bench prints."""
    code = current = None
    sweep = {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("trim_code = "):
            code = int(words[2])
        elif line.startswith("trim_current_ma = "):
            current = float(words[2])
        elif line.startswith("sweep "):
            if len(words) != 4:
                raise FitError(f"unparsed sweep line: {line}")
            sweep[int(words[1])] = (float(words[2]), float(words[3]))
    if code is None or current is None or not sweep:
        raise FitError("the model printed no trim code, trimmed current or sweep")
    if not all(math.isfinite(x) for pair in sweep.values() for x in pair):
        raise FitError("the model's sweep is not finite")
    return code, current, sweep
