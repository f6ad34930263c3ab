# ligain failure-mode bench

import math
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

import ligain_sim as sim
from trimmed import PORTS

# the chain's coils, whose whole currents are the chain's current
STAGES = sim.COIL_VECTORS
CODES = ["q4", "q3", "q2", "q1", "q0"]

# trim pins while no search runs, far from the codes that the search tries first
TRIM_PINS = 5

# Loosen reltol for every case, because its figures are logic levels, codes and currents to 0.5%, and this
# halves the run time. The trip point lies about 1% from the nearest code's current at tt.
TOLERANCES = "reltol=1e-3"

# The harness gives these defaults after the bench's parameters, and the last definition wins, so they
# are set again below the harness.
LATE = ["toff", "tgap", "ttoff", "ttgap", "iref_dc", "lground", "ripple"]


def deck(settings, values):
    """The circuit with the harness's parameters, the second edges and the reference current set last."""
    late = {key: values.pop(key) for key in LATE if key in values}
    text = sim.circuit(settings, values) + PORTS
    if late:
        text += "\n.param " + " ".join(f"{key}={value}" for key, value in late.items()) + "\n"
    return text


def base(vdd, code=0):
    values = {"vsup": vdd, "clock": 1, "pulses": 0, "en0": 0, "ton": "200n", "te0": 0, "te1": 1, "tten": "500n"}
    values.update(sim.code_bits(code))
    return values


def chain_lines(name, start, stop):
    """Control lines that print the mean chain current in mA between two times."""
    return [f"let chain_{name} = 1000*abs({sim.CHAIN_CURRENT})",
            f"meas tran {name} avg chain_{name} from={start} to={stop}",
            f'echo "figure: {name} $&{name}"']


def level_lines(nodes, at, suffix):
    """Control lines that print node levels at one time, or at the end of the run."""
    lines = []
    for node in nodes:
        name = f"{node}_{suffix}"
        if at is None:
            lines.append(f"let {name} = v({node})[length(time)-1]")
        else:
            lines.append(f"meas tran {name} find v({node}) at={at}")
        lines.append(f'echo "figure: {name} $&{name}"')
    return lines


def transient(stop, saved, lines, options=TOLERANCES):
    vectors = " ".join(saved + STAGES)
    return "\n".join([f"save {vectors}", f"option {options}", f"tran 5n {stop}"] + lines) + "\n"


def logic(level, supply):
    if not -0.1 * supply <= level <= 1.2 * supply:
        raise sim.BenchError(f"logic level {level} V outside the supply")
    return 1 if level > supply / 2 else 0


def error_pct(measured, reference):
    if reference <= 0:
        raise sim.BenchError(f"reference current {reference} mA is not positive")
    return 100 * (measured / reference - 1)


def code_at(values, suffix, supply):
    return sim.code_from_levels([values[f"{node}_{suffix}"] for node in CODES], supply)


def iref_open(settings, vdd):
    """The search with no reference current must end with done and a reject code, at a safe current."""
    values = dict(base(vdd), iref_dc=0)
    lines = chain_lines("chain_ma", "6.4u", "6.6u")
    lines += ["meas tran rail_v avg v(xdut.rail) from=6.4u to=6.6u", 'echo "figure: rail_v $&rail_v"',
              "let supply_current = -1000*i(vsupply)",
              "meas tran supply_ma avg supply_current from=6.4u to=6.6u", 'echo "figure: supply_ma $&supply_ma"']
    lines += level_lines(["vbond", "done"] + CODES, None, "end")
    # Raise the absolute tolerances too, because the unbiased nodes carry only picoamperes.
    control = transient("6.6u", ["v(xdut.rail)", "i(vsupply)", "v(vbond)", "v(done)"] + [f"v({q})" for q in CODES],
                        lines, options=f"{TOLERANCES} abstol=1e-10 vntol=1e-5")
    result = sim.run(settings, "iref_open", deck(settings, values), control,
                     ["chain_ma", "rail_v", "supply_ma", "vbond_end", "done_end"] + [f"{q}_end" for q in CODES])
    supply = result["vbond_end"]
    code = code_at(result, "end", supply)
    return {"iref_open_done": logic(result["done_end"], supply), "iref_open_code": code,
            "iref_open_rejected": 1 if code in (0, 31) else 0, "iref_open_chain_ma": result["chain_ma"],
            "iref_open_rail_v": result["rail_v"], "iref_open_supply_ma": result["supply_ma"]}


def abort(settings, vdd):
    """test_en dropped during a search, then a whole search after it."""
    values = dict(base(vdd, TRIM_PINS), tten="1.5u", ttoff="5.3u", ttgap="1u")
    lines = chain_lines("trim_pins_ma", "1.2u", "1.5u") + chain_lines("searching_ma", "5.1u", "5.3u")
    lines += chain_lines("aborted_ma", "6.0u", "6.3u")
    lines += level_lines(["done"] + CODES, "6.2u", "aborted")
    lines += level_lines(["vbond", "done"] + CODES, None, "end")
    control = transient("12.4u", ["v(vbond)", "v(done)"] + [f"v({q})" for q in CODES], lines)
    expect = ["trim_pins_ma", "searching_ma", "aborted_ma", "vbond_end", "done_end", "done_aborted"]
    result = sim.run(settings, "abort", deck(settings, values), control, expect + [f"{q}_end" for q in CODES])
    supply = result["vbond_end"]
    if not logic(result["done_end"], supply):
        raise sim.BenchError("done is low at the end of the search after the abort")
    return {"abort_done": logic(result["done_aborted"], supply),
            "abort_trim_code": code_at(result, "aborted", supply),
            "abort_trim_pins_ma": result["trim_pins_ma"], "abort_searching_ma": result["searching_ma"],
            "abort_current_ma": result["aborted_ma"],
            "abort_current_error_pct": error_pct(result["aborted_ma"], result["trim_pins_ma"]),
            "reference_code": code_at(result, "end", supply)}


def enable_drop(settings, vdd):
    """enable dropped for 0.5 us during a search; the search must start again and finish."""
    values = dict(base(vdd, TRIM_PINS), toff="4.6u", tgap="0.5u")
    lines = level_lines(["done"], "5.0u", "dropped") + level_lines(["vbond", "done"] + CODES, None, "end")
    control = transient("11.6u", ["v(vbond)", "v(done)"] + [f"v({q})" for q in CODES], lines)
    result = sim.run(settings, "enable_drop", deck(settings, values), control,
                     ["done_dropped", "vbond_end", "done_end"] + [f"{q}_end" for q in CODES])
    supply = result["vbond_end"]
    return {"restart_done": logic(result["done_end"], supply), "restart_code": code_at(result, "end", supply),
            "enable_drop_done": logic(result["done_dropped"], supply)}


CASES = {"abort": abort, "enable_drop": enable_drop, "iref_open": iref_open}


def report(figures):
    for key, value in figures.items():
        if not math.isfinite(value):
            raise sim.BenchError(f"{key} is not finite")
        print(f"{key} = {value:.6g}", flush=True)


def main(names):
    """Run the cases side by side, one ngspice process each, and print each case's figures as soon as it
    ends, so that a case that fails or runs out of time leaves the others in the log."""
    try:
        settings = sim.environment()
        vdd = float(settings["SIGNOFF_VDD"])
        sim.prepare(settings)
        figures, failed = {}, []
        with ThreadPoolExecutor(max_workers=len(names)) as pool:
            running = {pool.submit(CASES[name], settings, vdd): name for name in names}
            for done in as_completed(running):
                sim.log(f"case {running[done]} ended")
                try:
                    result = done.result()
                except sim.BenchError as error:
                    failed.append(str(error))
                    continue
                report(result)
                figures.update(result)
        if failed:
            raise sim.BenchError("; ".join(failed))
        if "abort" in names and "enable_drop" in names:
            report({"restart_code_error": figures["restart_code"] - figures["reference_code"]})
    except sim.BenchError as error:
        print(f"bench failed: {error}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    chosen = sys.argv[1:] or list(CASES)
    unknown = [name for name in chosen if name not in CASES]
    if unknown:
        sys.exit(f"unknown case: {' '.join(unknown)}")
    main(chosen)
