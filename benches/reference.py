# ligain reference bench

import ligain_sim as sim
from failure_modes import STAGES, base, chain_lines, deck

# the tt trimmed code on the trim pins, in place of a search
CODE = 16

# A simple PMOS mirror at 20 uA with L of 1 to 2 um has an early voltage of about 20 V, so 1 Mohm
# stands for an unbuffered reference. A cascoded one is ten times better.
SOURCE_OHM = 1e6
NOMINAL = 20e-6
STEP = 0.05

# the harness's own leak on the pin
HARNESS_OHM = 1e9

# windows before and after the step
BEFORE = ("0.8u", "1u")
AFTER = ("2.8u", "3u")


def pin_current(source, volts, ohms):
    """Current into the pin from a Norton source with its output resistance and the harness's leak."""
    if ohms <= 0:
        raise sim.BenchError(f"source resistance {ohms} ohm is not positive")
    return source - volts / ohms - volts / HARNESS_OHM


def sensitivity(chain_before, chain_after, iref_before, iref_after):
    """Relative change of the chain current over the relative change of iref."""
    if min(chain_before, chain_after, iref_before, iref_after) <= 0:
        raise sim.BenchError("chain current and iref must be positive")
    change = iref_after / iref_before - 1
    if abs(change) < 1e-4:
        raise sim.BenchError(f"iref changed by only {100 * change:.4g}%")
    return (chain_after / chain_before - 1) / change


def source_lines(trim_volts):
    """Norton current that puts 20 uA into the pin at the trim point, and the source's elements after the
    harness."""
    current = NOMINAL + trim_volts / SOURCE_OHM
    text = (f"\nrsource iref 0 {SOURCE_OHM:g}\n"
            f"istep 0 iref pulse(0 {STEP * NOMINAL:g} {BEFORE[1]} 20n 20n 1 2)\n")
    return current, text


def trim_point(settings):
    """Pin voltage at the trimmed code at 1.8 V and 27 C, where the tester trims."""
    values = dict(base(1.8, CODE), clock=0, en0=1, te1=0)
    control = "\n".join(["option temp=27", "op", 'echo "figure: iref_trim_v $&v(iref)"'])
    return sim.run(settings, "trim_point", deck(settings, values), control, ["iref_trim_v"])["iref_trim_v"]


def step(settings, vdd, trim_volts):
    """A step of 5% of 20 uA in the source at the corner, from a source set to 20 uA at the trim point."""
    source, elements = source_lines(trim_volts)
    values = dict(base(vdd, CODE), clock=0, en0=1, te1=0, iref_dc=source)
    text = deck(settings, values) + elements
    lines = chain_lines("chain_before_ma", *BEFORE) + chain_lines("chain_after_ma", *AFTER)
    lines += [f"meas tran iref_v avg v(iref) from={BEFORE[0]} to={BEFORE[1]}", 'echo "figure: iref_v $&iref_v"',
              f"meas tran iref_step_v avg v(iref) from={AFTER[0]} to={AFTER[1]}",
              'echo "figure: iref_step_v $&iref_step_v"']

    # settling within a tenth of the step
    lines += ["let outside = abs(chain_chain_before_ma - chain_after_ma) - 0.1*abs(chain_after_ma - chain_before_ma)",
              f"meas tran settled when outside=0 fall=last from={BEFORE[1]} to={AFTER[1]}",
              f"let settle = (settled - {BEFORE[1]})*1e6",
              'echo "figure: settle_us $&settle"']
    control = "\n".join([f"save v(iref) {' '.join(STAGES)}", f"tran 5n {AFTER[1]}"] + lines)
    result = sim.run(settings, "step", text, control,
                     ["chain_before_ma", "chain_after_ma", "iref_v", "iref_step_v", "settle_us"])
    before = pin_current(source, result["iref_v"], SOURCE_OHM)
    after = pin_current(source + STEP * NOMINAL, result["iref_step_v"], SOURCE_OHM)
    return {"iref_v": result["iref_v"], "iref_shift_mv": 1000 * (result["iref_v"] - trim_volts),
            "iref_ua": 1e6 * before, "iref_error_pct": 100 * (before / NOMINAL - 1),
            "iref_pin_kohm": (result["iref_step_v"] - result["iref_v"]) / (after - before) / 1000,
            "chain_ma": result["chain_before_ma"], "chain_step_ma": result["chain_after_ma"],
            "sensitivity": sensitivity(result["chain_before_ma"], result["chain_after_ma"], before, after),
            "source_sensitivity": sensitivity(result["chain_before_ma"], result["chain_after_ma"],
                                              NOMINAL, NOMINAL * (1 + STEP)),
            "settle_us": result["settle_us"]}


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    sim.log(f"pin voltage at code {CODE}, 1.8 V and 27 C")
    trim_volts = trim_point(settings)
    sim.log(f"step of {100 * STEP:g}% in a source of {SOURCE_OHM / 1e6:g} Mohm at {vdd} V")
    figures = step(settings, vdd, trim_volts)
    figures["iref_trim_v"] = trim_volts
    return figures


if __name__ == "__main__":
    sim.main(body)
