# ligain datasheet record

import argparse
import csv
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import common

sys.path.insert(0, str(common.ROOT / "benches"))
import ligain_sim as sim  # noqa: E402

CONFIG = "records/ligain_datasheet.toml"
CORNERS = ["tt", "slow", "fast"]
TOUCHSTONE = common.BUILD / "datasheet_touchstone"
MODEL = common.BUILD / "datasheet_model"
S2P = common.ROOT / "build" / "touchstone"
PLOTS = common.ROOT / "doc" / "plots"
DOCUMENT = "doc/datasheet_figures.md"
GENERATOR = "records/datasheet.py"

COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
MARKERS = {"tt": "o", "slow": "s", "fast": "^"}
CORNER_TEXT = {"tt": "tt, 1.8 V, 27 C", "slow": "slow (ss), 1.62 V, -40 C", "fast": "fast (ff), 1.98 V, 125 C"}
NOMINAL_MA = 6.0
CURRENT_TOLERANCE = 0.06
S21_LIMIT_DB = 12
# Both ports are held to the S22 row's -10 dB here, which is tighter than the S11 row's -7 dB.
REFLECTION_LIMIT_DB = -10
Z0 = 50.0

PLOT_TITLES = {"s_parameters.png": "S21 and S11 against frequency",
               "model_s21.png": "Model S21 after trim against temperature",
               "chain_current.png": "Chain current against trim code",
               "startup.png": "Rail start-up from enable"}

BENCH_FIGURES = ["trim_code", "s11_db", "s22_db", "s21_db", "peak_ghz", "peak_s21_db", "zin_re_ohm", "zin_im_ohm",
                 "zout_re_ohm", "zout_im_ohm", "chain_ma", "chain_code0_ma", "chain_code31_ma", "settle_us", "rail_v"]
MODEL_FIGURES = ["s21_min_db", "s21_min_temp", "trim_code"]


def read_csv(path, columns):
    """Named columns of a CSV file with a header line, as lists of floats."""
    path = Path(path)
    if not path.exists():
        raise common.RecordError(f"missing {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise common.RecordError(f"garbled {path}: no data")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise common.RecordError(f"{path} has no column {' '.join(missing)}")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise common.RecordError(f"garbled {path}: line {number} has {len(row)} fields for {len(header)}")
        for name in columns:
            try:
                value = float(row[header.index(name)])
            except ValueError as error:
                raise common.RecordError(f"garbled {path}: line {number}: {error}") from error
            if not math.isfinite(value):
                raise common.RecordError(f"garbled {path}: line {number}: {name} is {value}")
            table[name].append(value)
    return table


def reflection_db(resistance, reactance, z0=Z0):
    """Return loss of an impedance against z0, in dB of |gamma|."""
    impedance = complex(resistance, reactance)
    gamma = abs((impedance - z0) / (impedance + z0))
    return -math.inf if gamma == 0 else 20 * math.log10(gamma)


def run_folder(out, bench, corner):
    return out / "spec" / bench / corner


def bench_figures(out, bench, corner, names):
    figures = common.printed(run_folder(out, bench, corner) / "command.log")
    missing = [name for name in names if name not in figures]
    if missing:
        raise common.RecordError(f"{bench} at {corner} printed no {' '.join(missing)}")
    return figures


def caption(stamp):
    source = f"working tree on commit {stamp['commit']}" if stamp["dirty"] else f"commit {stamp['commit']}"
    return f"{source}, {stamp['start'][:10]}, {GENERATOR}"


def finish(figure, name, stamp):
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, caption(stamp), fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    common.log(f"wrote {path.relative_to(common.ROOT)} ({path.stat().st_size // 1024} KB)")


def plots(stamp, model_stamp):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # S21 and S11 against frequency
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.axvspan(2.4, 2.5, color="0.88", label="2.4 to 2.5 GHz")
    for corner in CORNERS:
        network = sim.read_touchstone(S2P / f"ligain_{corner}.s2p")
        frequency = network.f / 1e9
        axes.plot(frequency, network.s_db[:, 1, 0], color=COLOURS[corner], label=f"S21 {corner}")
        axes.plot(frequency, network.s_db[:, 0, 0], color=COLOURS[corner], linestyle="--", label=f"S11 {corner}")
    axes.set_xlim(0.5, 5)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("S21 and S11 after trim, whole circuit")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    finish(figure, "s_parameters.png", stamp)

    # model S21 against temperature
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        sweep = read_csv(run_folder(MODEL, "model", corner) / "sweep.csv", ["temperature_c", "s21_db"])
        axes.plot(sweep["temperature_c"], sweep["s21_db"], color=COLOURS[corner], marker=MARKERS[corner],
                  markersize=3, linewidth=1, label=corner)
    axes.axhline(S21_LIMIT_DB, color="black", linestyle=":", label="12 dB limit")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("S21 at 2.45 GHz (dB)")
    axes.set_title("S21 after a 27 C trim, real-number model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, "model_s21.png", model_stamp)

    # chain current against code
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    low, high = NOMINAL_MA * (1 - CURRENT_TOLERANCE), NOMINAL_MA * (1 + CURRENT_TOLERANCE)
    axes.axhspan(low, high, color="0.9", label="6.0 mA within 6%")
    axes.axhline(NOMINAL_MA, color="black", linestyle=":", linewidth=0.8)
    for corner in CORNERS:
        codes = read_csv(run_folder(TOUCHSTONE, "touchstone", corner) / "codes.csv", ["code", "chain_ma"])
        trimmed = int(bench_figures(TOUCHSTONE, "touchstone", corner, ["trim_code"])["trim_code"])
        # Draw tt over slow, whose currents lie within 0.2% of it.
        axes.plot(codes["code"], codes["chain_ma"], color=COLOURS[corner], marker=MARKERS[corner], markersize=3,
                  linewidth=1, label=corner, zorder=3 if corner == "tt" else 2)
        axes.plot([trimmed], [codes["chain_ma"][trimmed]], color=COLOURS[corner], marker="o", markersize=10,
                  fillstyle="none")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Chain current (mA)")
    axes.set_title("Chain current at every code, circled at the code found")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    finish(figure, "chain_current.png", stamp)

    # rail start-up
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        rail = read_csv(run_folder(TOUCHSTONE, "touchstone", corner) / "startup.csv", ["time_us", "rail_v"])
        axes.plot(rail["time_us"], rail["rail_v"], color=COLOURS[corner], label=corner)
    axes.axvline(0.2, color="black", linestyle=":", linewidth=0.8, label="enable rises")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Rail (V)")
    axes.set_title("Rail from a cold start at the code found")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, "startup.png", stamp)


def impedance_text(resistance, reactance):
    sign = "+" if reactance >= 0 else "-"
    return f"{resistance:.1f} {sign} j{abs(reactance):.1f}"


def document(stamp, model_stamp):
    text = [
        "# Datasheet figures",
        "",
        "The touchstone bench trims the whole circuit as a tester does, with the search at 27 C and 1.8 V, and "
        "then measures the part at the corner's own supply and temperature. It writes the S-parameters from 0.5 "
        "to 5 GHz in 10 MHz steps, sweeps the chain current over every code with the code on the trim pins, and "
        "starts the rail from enable at the code found. The model bench fits the real-number model at the "
        "corner, trims it and sweeps its S21 from -40 to 125 C in 5 C steps. Both run every drawn "
        "block (all but the coils) as Magic extracts it and the coils as lumped models, with nominal devices and "
        "no mismatch.",
        "",
        f"- Touchstone bench: {common.run_name(stamp)}.",
        f"- Model bench: {common.run_name(model_stamp)}.",
        "",
        "You can renew this page and the plots in doc/plots/ with `make datasheet-plots`. `make touchstone` runs "
        "the touchstone bench alone and leaves build/touchstone/ligain_tt.s2p, ligain_slow.s2p and "
        "ligain_fast.s2p, which are not kept in the repository.",
        "",
        "S11 and S22 are the worst from 2.4 to 2.5 GHz. A port impedance is the one seen into that port at "
        "2.45 GHz with the other port in 50 ohm. The chain current at every code comes from one DC sweep of the "
        "trim pins' sources, which the bench checks against an operating point at the code found.",
    ]
    misses, ports = [], []
    for corner in CORNERS:
        bench = bench_figures(TOUCHSTONE, "touchstone", corner, BENCH_FIGURES)
        model = bench_figures(MODEL, "model", corner, MODEL_FIGURES)
        code = int(bench["trim_code"])
        rows = [
            ("Trim code found", f"{code}", ""),
            ("S11, worst from 2.4 to 2.5 GHz", f"{bench['s11_db']:.2f}", "dB"),
            ("S22, worst from 2.4 to 2.5 GHz", f"{bench['s22_db']:.2f}", "dB"),
            ("S21 at 2.45 GHz", f"{bench['s21_db']:.2f}", "dB"),
            ("Gain peak frequency", f"{bench['peak_ghz']:.2f}", "GHz"),
            ("S21 at the gain peak", f"{bench['peak_s21_db']:.2f}", "dB"),
            ("Input impedance at 2.45 GHz", impedance_text(bench["zin_re_ohm"], bench["zin_im_ohm"]), "ohm"),
            ("Output impedance at 2.45 GHz", impedance_text(bench["zout_re_ohm"], bench["zout_im_ohm"]), "ohm"),
            ("Chain current at the code found", f"{bench['chain_ma']:.3f}", "mA"),
            ("Chain current at codes 0 and 31", f"{bench['chain_code0_ma']:.3f} and {bench['chain_code31_ma']:.3f}",
             "mA"),
            ("Rail within 1% of final after enable", f"{bench['settle_us']:.2f}", "us"),
            ("Rail voltage", f"{bench['rail_v']:.3f}", "V"),
            ("Model's trim code", f"{int(model['trim_code'])}", ""),
            ("Model's lowest S21 after trim", f"{model['s21_min_db']:.2f}", "dB"),
            ("Temperature of the model's lowest S21", f"{model['s21_min_temp']:g}", "C"),
        ]
        text += ["", f"## {CORNER_TEXT[corner]}", "", "| Figure | Value | Unit |", "|---|---|---|"]
        text += [f"| {name} | {value} | {unit} |" for name, value, unit in rows]
        for port, key in (("rfin", "zin"), ("rfout", "zout")):
            resistance, reactance = bench[f"{key}_re_ohm"], bench[f"{key}_im_ohm"]
            reflection = reflection_db(resistance, reactance)
            ports.append(f"| {corner} | {port} | {impedance_text(resistance, reactance)} | {reflection:.2f} |")
            if reflection > REFLECTION_LIMIT_DB:
                misses.append(f"At {corner}, {port} is {impedance_text(resistance, reactance)} ohm at 2.45 GHz, a "
                              f"reflection of {reflection:.2f} dB, which is {reflection - REFLECTION_LIMIT_DB:.2f} dB "
                              f"more than -10 dB allows.")

    gamma = 10 ** (REFLECTION_LIMIT_DB / 20)
    text += ["", "## Ports against 50 ohm", "",
             f"A port matches 50 ohm closely enough when its reflection at 2.45 GHz is below -10 dB (|gamma| below "
             f"{gamma:.3f}, or {Z0 * (1 - gamma) / (1 + gamma):.1f} to {Z0 * (1 + gamma) / (1 - gamma):.1f} ohm for a "
             "resistive port). The locked S11 row allows -7 dB, and the S22 row -10 dB.",
             "", "| Corner | Port | Impedance (ohm) | Reflection (dB) |", "|---|---|---|---|", *ports, ""]
    text += [f"- {miss}" for miss in misses] if misses else \
        ["Neither port misses 50 ohm by more than -10 dB allows, at any corner."]
    text += ["", "## Plots", ""]
    for name, title in PLOT_TITLES.items():
        text += [f"![{title}](plots/{name})", ""]
    text.pop()
    failed = [(name, entry) for name, entry in (("touchstone", stamp), ("model", model_stamp)) if entry["exit"] != 0]
    for name, entry in failed:
        text += ["", f"signoff sim of the {name} bench ended with exit code {entry['exit']}."]
    return "\n".join(text) + "\n"


def copy_touchstone():
    S2P.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        source = run_folder(TOUCHSTONE, "touchstone", corner) / f"ligain_{corner}.s2p"
        if not source.exists():
            raise common.RecordError(f"missing {source}")
        sim.read_touchstone(source)
        shutil.copyfile(source, S2P / source.name)
        common.log(f"copied {source.name} to {S2P.relative_to(common.ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="datasheet runs, Touchstone files and plots")
    parser.add_argument("--touchstone-only", action="store_true", help="run the touchstone bench alone")
    parser.add_argument("--write-only", action="store_true", help="draw and write from the last runs")
    parser.add_argument("--jobs", type=int, default=3, help="corners at a time in each signoff sim")
    options = parser.parse_args()
    corners = ",".join(CORNERS)
    touchstone_run = [CONFIG, "touchstone", "--corner", corners, "-j", str(options.jobs)]
    model_run = ["signoff/ligain.toml", "model", "--corner", corners, "-j", str(options.jobs)]

    if options.touchstone_only:
        stamp = common.simulate(touchstone_run, TOUCHSTONE)
        copy_touchstone()
        if stamp["exit"] != 0:
            raise common.RecordError(f"signoff sim ended with exit code {stamp['exit']}")
        return

    if not options.write_only:
        common.log(f"touchstone and model benches at {corners}, side by side")
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(common.simulate, touchstone_run, TOUCHSTONE),
                    pool.submit(common.simulate, model_run, MODEL)]
            for run in runs:
                run.result()
    stamp, model_stamp = common.stamp_of(TOUCHSTONE), common.stamp_of(MODEL)
    copy_touchstone()

    began = time.monotonic()
    plots(stamp, model_stamp)
    commits = sorted({stamp["commit"], model_stamp["commit"]})
    source = f"the runs of commit {commits[0]}" if len(commits) == 1 else f"the runs of commits {' and '.join(commits)}"
    common.write(DOCUMENT, f"{GENERATOR} from {source}", document(stamp, model_stamp))
    common.log(f"plots and document in {time.monotonic() - began:.1f} s")

    failed = [name for name, entry in (("touchstone", stamp), ("model", model_stamp)) if entry["exit"] != 0]
    if failed:
        raise common.RecordError(f"signoff sim failed for {' and '.join(failed)}; see their sim.log")


if __name__ == "__main__":
    common.run(main)
