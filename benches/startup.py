# ligain startup bench

import re
from pathlib import Path

import numpy as np

import ligain_sim as sim
from model_fit import FitError, read_columns
from trimmed import PORTS, params

STOP_S = 2.4e-6
BAND = 0.01

# two operating points agree to a tenth of a millivolt on a rail near 1 V
AGREE_V = 1e-4

# ngspice falls back to a transient when every stepping fails, and says so only in its log.
UNSETTLED = re.compile(r"transient op|no convergence", re.IGNORECASE)

# The rail where it stops, with enable high from the start. The first solve needs gmin stepping on this circuit,
# so the check skips the direct iteration and gmin stepping and reaches the point by source stepping alone.
OPERATING = """{options}
op
let rail_op = v(xdut.rail)
let rail_error = 1000*(v(xdut.rail) - v(xdut.vrep))
let pass_vsd = v(vdd) - v(xdut.pass_out)
let pass_gate = v(xdut.pass_gate)
echo "figure: rail_v $&rail_op"
echo "figure: rail_error_mv $&rail_error"
echo "figure: pass_vsd_v $&pass_vsd"
echo "figure: pass_gate_v $&pass_gate"
"""
ROUTES = {"op": "", "source": "option noopiter gminsteps=0"}
SOURCE_STEPPING = re.compile(r"source stepping completed", re.IGNORECASE)
OPERATING_FIGURES = ["rail_v", "rail_error_mv", "pass_vsd_v", "pass_gate_v"]

# enable rises at 200 ns from a cold start, test mode off
START = """save v(xdut.rail) v(enable) v(vbond)
tran 5n {stop}
let half = v(vbond)[length(time)-1] / 2
meas tran enable_edge when v(enable)=half rise=1
echo "figure: enable_edge $&enable_edge"
let rail = v(xdut.rail)
set wr_singlescale
set wr_vecnames
wrdata {data} rail
"""


def final_rail(settings, vdd, code):
    """The operating point at a code with enable high: the rail and the loop's figures there. A second solve by
    source stepping alone must give the same rail within AGREE_V."""
    deck = sim.circuit(settings, params(vdd, code, search=False)) + PORTS
    found = {}
    for route, options in ROUTES.items():
        name = f"code{code}_{route}"
        found[route] = sim.run(settings, name, deck, OPERATING.format(options=options), OPERATING_FIGURES)
        log = (Path(settings["SIGNOFF_DIR"]) / f"{name}.log").read_text()
        if UNSETTLED.search(log):
            raise sim.BenchError(f"code {code}: the operating point by {route} did not converge; see {name}.log")
        if route == "source" and not SOURCE_STEPPING.search(log):
            raise sim.BenchError(f"code {code}: the check did not solve by source stepping; see {name}.log")
    first, second = found["op"]["rail_v"], found["source"]["rail_v"]
    if abs(first - second) > AGREE_V or not 0 < first < vdd:
        raise sim.BenchError(f"code {code}: the operating point is not settled; the rail reads {first:.6f} V "
                             f"and {second:.6f} V by source stepping")
    sim.log(f"code {code}: rail {first:.6f} V, {1e6 * abs(first - second):.1f} uV from source stepping")
    return found["op"]


def settle_time(times, rail, final, edge, band=BAND):
    """Seconds from the enable edge until the rail last enters the band of final around final, interpolated
    between samples. A rail outside the band at the last sample has not settled in the run, which gives the
    whole run after the edge."""
    times, rail = np.asarray(times, dtype=float), np.asarray(rail, dtype=float)
    if times.ndim != 1 or times.shape != rail.shape or len(times) < 2 or np.any(np.diff(times) <= 0):
        raise sim.BenchError("the rail's waveform is no rising time scale with one value at each time")
    if not np.isfinite(rail).all() or not final > 0:
        raise sim.BenchError(f"the rail's waveform or its final value {final} is not a finite positive number")
    if not times[0] <= edge < times[-1]:
        raise sim.BenchError(f"the enable edge at {edge:g} s lies outside the run")
    excess = np.abs(rail - final) - band * final
    if excess[-1] > 0:
        return times[-1] - edge
    outside = np.nonzero((excess > 0) & (times >= edge))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    entered = times[last] + (times[last + 1] - times[last]) * excess[last] / (excess[last] - excess[last + 1])
    return max(entered, edge) - edge


def start_from_cold(settings, vdd, code):
    """A transient from a cold start at the code: the enable edge, and the rail's time and value at every
    point that ngspice took."""
    values = dict(params(vdd, code, search=False), en0=0)
    deck = sim.circuit(settings, values) + PORTS
    data = f"rail_code{code}.txt"
    result = sim.run(settings, f"code{code}", deck, START.format(stop=STOP_S, data=data), ["enable_edge"])
    try:
        columns = read_columns(Path(settings["SIGNOFF_DIR"]) / data, ["time", "rail"])
    except FitError as error:
        raise sim.BenchError(str(error)) from None
    return result["enable_edge"], columns["time"], columns["rail"]


def code_figures(settings, vdd, code):
    """The operating point's figures at a code, and the settling of a cold start against its rail."""
    sim.log(f"operating point at code {code}, enable high")
    figures = final_rail(settings, vdd, code)
    final = figures["rail_v"]

    # start from cold and settle against the operating point
    sim.log(f"start from cold at code {code}")
    edge, times, rail = start_from_cold(settings, vdd, code)
    figures["settle_us"] = 1e6 * float(settle_time(times, rail, final, edge))
    figures["end_error_pct"] = float(100 * (rail[-1] - final) / final)
    sim.log(f"code {code}: within {100 * BAND:g}% of {final:.6f} V {figures['settle_us']:.4f} us after enable, "
            f"{figures['end_error_pct']:+.4f}% from it at {1e6 * times[-1]:.2f} us")
    return figures, times, rail


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    figures = {}
    for code in (0, 31):
        found, _, _ = code_figures(settings, vdd, code)
        figures.update({f"{name}_code{code}": value for name, value in found.items()})
    figures["settle_us"] = max(figures["settle_us_code0"], figures["settle_us_code31"])
    return figures


if __name__ == "__main__":
    sim.main(body)
