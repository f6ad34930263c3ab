"""Fit of the real-number model, on block values with known answers."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_fit as fit  # noqa: E402

CODES = (0, 7, 24, 31)
TEMPERATURES = (-40, 27, 125)
KNOWN = {
    "unit_ma": 0.1, "fixed_units": 44.0, "drift_linear": 2e-5, "drift_square": -1e-7, "supply_slope": 0.01,
    "trip_ma": 6.06, "offset_ma": 0.0, "settle_ns": 0.0, "decision_ns": 0.0,
    "share1": 0.52, "share2": 0.48, "reference1_ma": 3.0, "reference2_ma": 3.0,
    "gm1_reference": 0.021, "gm2_reference": 0.021, "gm_exponent": 0.4, "gm_temperature_exponent": 0.5,
    "feedback1_ohm": 985.0, "feedback2_ohm": 755.0, "feedback_linear": 9e-4, "feedback_square": 1e-6,
    "match_db": -6.0, "load1_siemens": 0.002, "load2_siemens": 0.0005, "load_linear": 0.005,
}


def block_values(parameters=KNOWN, sense_sign=1.0):
    """Block-run figures that a circuit obeying the model exactly would print."""
    model = fit.Model(parameters)
    values = {}

    def chain(prefix, code, temperature, supply):
        current = model.settled_ma(code, temperature, supply)
        values[f"{prefix}_stage1"] = parameters["share1"] * current
        values[f"{prefix}_stage2"] = parameters["share2"] * current
        # Sense drop: 25 ohm against the trip current
        values[f"{prefix}_sense"] = sense_sign * 0.025 * (current - parameters["trip_ma"])
        return current

    for temperature in TEMPERATURES:
        for code in CODES:
            prefix = f"grid_{code}_{fit.tag(temperature)}"
            current = chain(prefix, code, temperature, 1.8)
            values[f"{prefix}_s21"] = float(model.s21_db(current, temperature))
    for code in (0, 31):
        chain(f"trim_{code}", code, 27, 1.8)
    for supply in (1.62, 1.8, 1.98):
        chain(f"supply_{round(supply * 100)}", 16, 27, supply)
    kelvin = lambda t: (t + 273.15) / 300.15  # noqa: E731
    for index, current in enumerate((2.1, 3.0, 3.9)):
        for temperature in TEMPERATURES:
            values[f"device_{index}_{fit.tag(temperature)}_ma"] = current
            values[f"device_{index}_{fit.tag(temperature)}_gm"] = (
                0.021 * (current / 3.0) ** 0.4 * kelvin(temperature) ** -0.5)
    for stage in (1, 2):
        for temperature in TEMPERATURES:
            delta = temperature - 27
            values[f"feedback{stage}_{fit.tag(temperature)}_ohm"] = (
                parameters[f"feedback{stage}_ohm"] * (1 + 9e-4 * delta + 1e-6 * delta ** 2))
    return values


def test_stage_gain_known_answer():
    print("stage gain with feedback and load")
    assert fit.stage_gain(0.02, 1000.0, 0.001) == pytest.approx(9.5)
    assert fit.stage_gain(0.04, 1000.0, 0.001) == pytest.approx(19.5)


def test_drift_known_answer():
    print("quadratic drift through 27 C")
    temperatures = (-40, 27, 125)
    ratios = [1 + 3e-4 * (t - 27) - 2e-6 * (t - 27) ** 2 for t in temperatures]
    linear, square = fit.quadratic_drift(temperatures, ratios)
    assert linear == pytest.approx(3e-4)
    assert square == pytest.approx(-2e-6)


def test_drift_needs_two_temperatures():
    with pytest.raises(fit.FitError):
        fit.quadratic_drift((27, 125), (1.0, 1.01))


def test_gm_law_known_answer():
    print("gm law over current and temperature")
    currents = [2.0, 4.0, 2.0, 4.0]
    temperatures = [27, 27, 125, 125]
    kelvin = [(t + 273.15) / 300.15 for t in temperatures]
    gm = [0.02 * (i / 3.0) ** 0.5 * k ** -1.5 for i, k in zip(currents, kelvin)]
    reference, exponent, temperature_exponent = fit.gm_law(currents, temperatures, gm, 3.0)
    assert reference == pytest.approx(0.02)
    assert exponent == pytest.approx(0.5)
    assert temperature_exponent == pytest.approx(1.5)


def test_bias_known_answer():
    print("DAC units, unit current, trip point and drift from block values")
    result = fit.bias(block_values(), CODES, TEMPERATURES)
    for name in ("unit_ma", "fixed_units", "drift_linear", "drift_square", "trip_ma"):
        assert result[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-12), name
    # The supply slope is read from 1.62 and 1.98 V, so the drift's square term does not enter it
    assert result["supply_slope"] == pytest.approx(KNOWN["supply_slope"], rel=1e-6)


def test_bias_rejects_a_reversed_sense():
    print("a sense drop of the wrong sign must fail")
    with pytest.raises(fit.FitError):
        fit.bias(block_values(sense_sign=-1.0), CODES, TEMPERATURES)


def test_bias_rejects_a_missing_value():
    values = block_values()
    del values["trim_31_stage2"]
    with pytest.raises(fit.FitError):
        fit.bias(values, CODES, TEMPERATURES)


def test_parameters_reproduce_the_grid():
    print("the whole fit reproduces S21 of a circuit that obeys the model")
    values = block_values()
    parameters, residual = fit.parameters(values, CODES, TEMPERATURES, 3, 3.0)
    assert residual < 1e-3
    model = fit.Model(parameters)
    for temperature in (-10, 85):
        current = model.settled_ma(16, temperature, 1.8)
        assert model.s21_db(current, temperature) == pytest.approx(
            fit.Model(KNOWN).s21_db(fit.Model(KNOWN).settled_ma(16, temperature, 1.8), temperature), abs=0.01)


def test_parameters_follow_a_gain_change():
    print("a chain with 3 dB less gain must fit 3 dB lower")
    lower = dict(KNOWN, match_db=KNOWN["match_db"] - 3.0)
    high, _ = fit.parameters(block_values(), CODES, TEMPERATURES, 3, 3.0)
    low, _ = fit.parameters(block_values(lower), CODES, TEMPERATURES, 3, 3.0)
    current = fit.Model(high).settled_ma(16, 27, 1.8)
    difference = fit.Model(high).s21_db(current, 27) - fit.Model(low).s21_db(current, 27)
    assert difference == pytest.approx(3.0, abs=0.01)


def test_model_output_known_answer():
    text = "trim_code = 16\ntrim_current_ma = 5.965\nsweep -40 5.97 16.5\nsweep 125 5.96 14.2\n"
    code, current, sweep = fit.model_output(text)
    assert code == 16 and current == pytest.approx(5.965)
    assert sweep == {-40: (5.97, 16.5), 125: (5.96, 14.2)}


@pytest.mark.parametrize("text", ["", "trim_code = 16\ntrim_current_ma = 5.9\n",
                                  "trim_code = 16\ntrim_current_ma = 5.9\nsweep -40 5.97\n",
                                  "trim_code = 16\ntrim_current_ma = 5.9\nsweep -40 5.97 nan\n"])
def test_model_output_garbled(text):
    with pytest.raises(fit.FitError):
        fit.model_output(text)


def run_model(tmp_path, parameters, statements, edit=None):
    """Load the parameters into the SystemVerilog model, run the statements, and return its output."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is not installed")
    path = tmp_path / "parameters.txt"
    fit.write_parameters(path, parameters, title="ligain model parameters for a test")
    if edit:
        path.write_text(edit(path.read_text()))
    bench = tmp_path / "bench.sv"
    bench.write_text(f"""`timescale 1ns / 1ps
module bench;
    logic [4:0] code = 0;
    logic tst = 0;
    wire cmp;
    ligain_model model (.code(code), .tst(tst), .cmp(cmp));
    initial begin
        model.load_parameters("{path}");
        model.check_parameters();
        {statements}
        $finish;
    end
endmodule
""")
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(binary), str(ROOT / "rtl" / "ligain_model.sv"),
                               str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    return run.stdout + run.stderr


def test_systemverilog_model_agrees(tmp_path):
    print("the SystemVerilog model and the fit's equations give the same S21")
    points = [(0, -40.0, 1.62), (16, 27.0, 1.8), (31, 125.0, 1.98)]
    output = run_model(tmp_path, KNOWN, "\n".join(
        f'model.temperature = {t}; model.supply = {v}; '
        f'$display("%.9f %.9f", model.settled_ma({c}), model.gain_db(model.settled_ma({c})));'
        for c, t, v in points))
    lines = [line.split() for line in output.splitlines() if line and line[0].isdigit()]
    assert len(lines) == len(points), output
    model = fit.Model(KNOWN)
    for (code, temperature, supply), (current, s21) in zip(points, lines):
        expected = model.settled_ma(code, temperature, supply)
        assert float(current) == pytest.approx(expected, rel=1e-9)
        assert float(s21) == pytest.approx(model.s21_db(expected, temperature), abs=1e-6)


def test_systemverilog_model_stops_on_a_missing_parameter(tmp_path):
    print("a parameter file without match_db must stop the model")
    output = run_model(tmp_path, {k: v for k, v in KNOWN.items() if k != "match_db"}, '$display("loaded");')
    assert "loaded" not in output
    assert "parameters missing" in output


def exponential_steps(tau_up, tau_down, low=4.4, high=6.0):
    """Chain current in mA set from low to high at 50.5 ns and back at 750.5 ns, first order."""
    time = np.arange(0, 1450e-9, 0.5e-9)
    current = np.full_like(time, low)
    up = (time > 50.5e-9) & (time <= 750.5e-9)
    current[up] = high + (low - high) * np.exp(-(time[up] - 50.5e-9) / tau_up)
    end_of_up = high + (low - high) * np.exp(-700e-9 / tau_up)
    down = time > 750.5e-9
    current[down] = low + (end_of_up - low) * np.exp(-(time[down] - 750.5e-9) / tau_down)
    return time, current


def test_settling_known_time_constant():
    print("settling of first-order steps with time constants of 40 and 25 ns")
    time, current = exponential_steps(40e-9, 25e-9)
    settle, tau = fit.settling(time, current, 50.5e-9, 750e-9, 7e-4, 100e-9)
    assert tau == pytest.approx(40e-9, rel=0.01)
    assert settle == pytest.approx(40e-9 * np.log(1.6 / (7e-4 * 6.0)), rel=0.01)
    settle, tau = fit.settling(time, current, 750.5e-9, 1450e-9, 7e-4, 100e-9)
    assert tau == pytest.approx(25e-9, rel=0.01)
    assert settle == pytest.approx(25e-9 * np.log(1.6 / (7e-4 * 4.4)), rel=0.01)


def test_settling_rejects_a_slow_or_missing_step():
    print("a step that has not settled, or no step at all, must fail")
    time, current = exponential_steps(200e-9, 25e-9)
    with pytest.raises(fit.FitError, match="not settled"):
        fit.settling(time, current, 50.5e-9, 750e-9, 7e-4, 100e-9)
    with pytest.raises(fit.FitError, match="no step"):
        fit.settling(time, np.full_like(time, 6.0), 50.5e-9, 750e-9, 7e-4, 100e-9)
    with pytest.raises(fit.FitError, match="too few points"):
        fit.settling(time[:50], current[:50], 50.5e-9, 750e-9, 7e-4, 100e-9)


def comparator_transfer(offset, supply=1.8):
    difference = np.arange(-4e-3, 4e-3 + 1e-9, 10e-6)
    return difference, supply / 2 * (1 + np.tanh((difference - offset) / 50e-6))


@pytest.mark.parametrize("offset", [0.1e-3, -0.25e-3])
def test_comparator_offset_known_answer(offset):
    print(f"comparator transfer with an offset of {offset * 1000} mV")
    difference, output = comparator_transfer(offset)
    assert fit.comparator_offset(difference, output, 0.9) == pytest.approx(offset, abs=2e-6)


def test_comparator_offset_rejects_a_reversed_or_flat_transfer():
    difference, output = comparator_transfer(0.1e-3)
    with pytest.raises(fit.FitError):
        fit.comparator_offset(difference, output[::-1], 0.9)
    with pytest.raises(fit.FitError):
        fit.comparator_offset(difference, np.full_like(output, 1.8), 0.9)


def test_decision_delay_known_answer():
    print("decisions 80 ns after a falling step and 90 ns after a rising one")
    time = np.arange(0, 1000e-9, 0.2e-9)
    output = np.where((time > 180.5e-9) & (time < 790.5e-9), 0.0, 1.8)
    assert fit.decision_delay(time, output, 100.5e-9, 0.9, rising=False) == pytest.approx(80e-9, abs=0.3e-9)
    assert fit.decision_delay(time, output, 700.5e-9, 0.9, rising=True) == pytest.approx(90e-9, abs=0.3e-9)
    with pytest.raises(fit.FitError, match="no falling decision"):
        fit.decision_delay(time, output, 800e-9, 0.9, rising=False)


@pytest.mark.parametrize("order", [1, -1])
def test_timing_takes_the_slower_step_and_decision(order):
    print("the model's timing is the slower of unequal steps and decisions, in either order")
    steps = [(0.2e-6, 40e-9), (0.15e-6, 30e-9)][::order]
    decisions = [80e-9, 90e-9][::order]
    timing = fit.timing(0.1e-3, 0.025, steps, decisions)
    assert timing["settle_ns"] == pytest.approx(40.0)
    assert timing["decision_ns"] == pytest.approx(90.0)
    assert timing["offset_ma"] == pytest.approx(0.004)


def test_timing_rejects_missing_or_negative_data():
    with pytest.raises(fit.FitError):
        fit.timing(0.1e-3, 0.025, [], [80e-9])
    with pytest.raises(fit.FitError):
        fit.timing(0.1e-3, -0.025, [(0.2e-6, 40e-9)], [80e-9])
    with pytest.raises(fit.FitError):
        fit.timing(0.1e-3, 0.025, [(0.2e-6, 40e-9)], [-5e-9])


def test_sense_slope_known_answer():
    print("sense drop of 25 mV per mA")
    assert fit.sense_slope(block_values()) == pytest.approx(0.025, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.sense_slope(block_values(sense_sign=-1.0))


def test_read_columns(tmp_path):
    print("reading a wrdata file, and failing on a missing, garbled or short one")
    path = tmp_path / "step.txt"
    path.write_text(" time chain \n 0 4.4 \n 1e-9 4.5 \n 2e-9 4.6 \n")
    columns = fit.read_columns(path, ["time", "chain"])
    assert list(columns["chain"]) == [4.4, 4.5, 4.6]
    with pytest.raises(fit.FitError, match="no column"):
        fit.read_columns(path, ["time", "v(out)"])
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_columns(tmp_path / "absent.txt", ["time"])
    path.write_text(" time chain \n 0 4.4 \n 1e-9 nan \n 2e-9 4.6 \n")
    with pytest.raises(fit.FitError, match="not finite"):
        fit.read_columns(path, ["time", "chain"])
    path.write_text(" time chain \n 0 4.4 \n 1e-9 four \n 2e-9 4.6 \n")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_columns(path, ["time", "chain"])
    path.write_text(" time chain \n 0 4.4 \n")
    with pytest.raises(fit.FitError, match="too few"):
        fit.read_columns(path, ["time", "chain"])


def test_parameter_file_round_trip(tmp_path):
    print("a parameter file with its title line reads back every value")
    path = tmp_path / "set.params"
    fit.write_parameters(path, KNOWN, title="ligain model parameters at tt")
    assert path.read_text().startswith("# ligain model parameters at tt\n")
    assert fit.read_parameters(path) == pytest.approx(KNOWN)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("match_db -6\n", ""), "lacks match_db"),
    (lambda text: text.replace("settle_ns 0\n", "settle_ns fast\n"), "unparsed value"),
    (lambda text: text + "decision_ns 90\n", "twice"),
    (lambda text: text + "gain_db 15\n", "unparsed line"),
    (lambda text: text.replace("trip_ma 6.06\n", "trip_ma 6.06 mA\n"), "unparsed line"),
])
def test_parameter_file_garbled(tmp_path, change, message):
    path = tmp_path / "set.params"
    fit.write_parameters(path, KNOWN, title="ligain model parameters")
    path.write_text(change(path.read_text()))
    with pytest.raises(fit.FitError, match=message):
        fit.read_parameters(path)


def test_parameter_file_missing(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_parameters(tmp_path / "absent.params")


@pytest.mark.parametrize("settle_ns, decision_ns", [(40.0, 90.0), (80.0, 45.0), (0.0, 0.0)])
def test_systemverilog_model_timing(tmp_path, settle_ns, decision_ns):
    print(f"the comparator decides {decision_ns} ns after a chain current that settles with {settle_ns} ns")
    parameters = dict(KNOWN, settle_ns=settle_ns, decision_ns=decision_ns, offset_ma=0.004)
    output = run_model(tmp_path, parameters, """begin : step
        realtime start;
        tst = 1;
        #2000;
        if (cmp !== 1'b0) $display("cmp high before the step");
        code = 31;
        start = $realtime;
        @(posedge cmp);
        $display("delay %.3f", $realtime - start);
        end""")
    delays = [float(line.split()[1]) for line in output.splitlines() if line.startswith("delay ")]
    assert len(delays) == 1, output
    low, high, trip = 4.4, 7.5, 6.06 + 0.004
    crossing = settle_ns * np.log((high - low) / (high - trip)) if settle_ns else 0.0
    assert delays[0] == pytest.approx(crossing + decision_ns, abs=2.5)


@pytest.mark.parametrize("line", ["settle_ns 40 ns", "settle_ns fast"])
def test_systemverilog_model_stops_on_a_garbled_line(tmp_path, line):
    print(f"a parameter line '{line}' must stop the model")
    output = run_model(tmp_path, KNOWN, '$display("loaded");', edit=lambda text: text.replace("settle_ns 0\n", line + "\n"))
    assert "loaded" not in output
    assert "unparsed line" in output
