# ligain mismatch record

import argparse
import re
from collections import Counter

import common

TRIMMED = common.BUILD / "mismatch_trimmed"
OFFSET = common.BUILD / "mismatch_cmp_offset"
REJECT = (0, 31)
SENSE_DROP_MV = 150


TEMPERATURES = (-40, 27, 125)
RUN = re.compile(r"tt(?:_temp_(-?[\d.]+))?_sample_(\d+)(?:_temp_(-?[\d.]+))?")


def trimmed_samples(count):
    """Each finished sample's figures at each temperature, from the trimmed bench's own logs."""
    found = {temp: {} for temp in TEMPERATURES}
    folder = TRIMMED / "spec" / "trimmed"
    for run in sorted(folder.glob("tt*_sample_*")) if folder.exists() else []:
        match = RUN.fullmatch(run.name)
        if not match:
            continue
        temp = round(float(match.group(1) or match.group(3) or 27))
        number = int(match.group(2))
        log = run / "command.log"
        if temp not in found or number > count or not log.exists():
            continue
        figures = common.printed(log)
        if all(key in figures for key in ("trim_code", "current_ma", "untrimmed_error_pct")):
            found[temp][number] = figures
    return found


def offset_samples(count):
    """Each sample's offset, from the offset bench's own log, since signoff keeps only the sigma."""
    found = {}
    for number in range(1, count + 1):
        log = OFFSET / "spec" / "cmp_offset" / f"tt_sample_{number}" / "run.log"
        if log.exists():
            found[number] = common.figure_in(log, "offset_mv")
    return found


def line(name, stats, unit, digits):
    cells = [stats[key] for key in ("mean", "sigma", "least", "greatest")]
    return f"| {name} | {stats['count']} | " + " | ".join(f"{value:.{digits}f}" for value in cells) + f" | {unit} |"


def drift_lines(by_temperature):
    """Table lines of the trimmed current at each temperature, and of its move from 27 C in each sample."""
    lines = ["| Temperature | Samples | Mean (mA) | Least (mA) | Greatest (mA) | Drift from 27 C, least | "
             "Drift from 27 C, greatest |", "|---|---|---|---|---|---|---|"]
    base = {number: figures["current_ma"] for number, figures in by_temperature[27].items()}
    for temp in TEMPERATURES:
        current = {number: figures["current_ma"] for number, figures in by_temperature[temp].items()}
        if len(current) < 2:
            lines.append(f"| {temp} C | {len(current)} | no spread | | | | |")
            continue
        stats = common.summary(list(current.values()))
        drift = [100 * (current[number] / base[number] - 1) for number in current if number in base]
        moved = f"{min(drift):+.2f}% | {max(drift):+.2f}%" if drift else "no pair | no pair"
        lines.append(f"| {temp} C | {stats['count']} | {stats['mean']:.4f} | {stats['least']:.4f} | "
                     f"{stats['greatest']:.4f} | {moved} |")
    return lines


def document(count):
    by_temperature = trimmed_samples(count)
    samples = by_temperature[27]
    offset = offset_samples(count)
    missing = sorted(set(range(1, count + 1)) - set(samples))
    missing_offset = sorted(set(range(1, count + 1)) - set(offset))
    current = {number: figures["current_ma"] for number, figures in samples.items()}
    found = {number: int(figures["trim_code"]) for number, figures in samples.items()}

    current_stats = common.summary(list(current.values()))
    untrimmed_stats = common.summary([figures["untrimmed_error_pct"] for figures in samples.values()])
    offset_stats = common.summary(list(offset.values()))
    trimmed_error = common.summary([100 * (value / 6.0 - 1) for value in current.values()])
    offset_verdict = common.verdict(OFFSET, "records/ligain_mismatch.toml", "cmp_offset_sigma")
    if (TRIMMED / "spec" / "table.md").exists():
        verdict = common.verdict(TRIMMED, "signoff/ligain.toml", "current_mismatch")
        current_text = (f"signoff reports the row as \"{verdict['Status']}\", with its worst sample at "
                        f"{verdict['Worst']} mA ({verdict['Where']}); its status says \"on the schematic\" whenever any "
                        "block is.")
    else:
        current_text = "signoff's run ended before it judged the row, so its verdict is not given here."
    rejected = sorted(number for number, code in found.items() if code in REJECT)
    histogram = Counter(found.values())

    text = [
        "# Mismatch record",
        "",
        "The trim search takes out the chain current's untrimmed error, which mismatch in the replica, the DAC "
        "and the reference mirrors sets, and leaves the errors of the sense path (the Rsense to Rref ratio, "
        "the 20 uA copy and the comparator's offset) plus half an LSB of quantisation. This record runs the "
        "trimmed bench at tt over fixed-seed mismatch samples and the comparator's offset bench over the same "
        "number, so that the datasheet can quote the offsets before and after trim.",
        "",
        "## Runs",
        "",
        f"- Trimmed bench: {common.run_name(common.stamp_of(TRIMMED))}.",
        f"- Comparator offset: {common.run_name(common.stamp_of(OFFSET))}.",
        "",
        *([common.stamp_of(TRIMMED)["note"], ""] if common.stamp_of(TRIMMED).get("note") else []),
        "The trimmed bench runs every drawn block (all but the coils) as Magic extracts it and the coils as "
        "lumped models, and the offset bench runs the comparator as Magic extracts it, both at tt (1.8 V). The trimmed bench searches at 27 C and measures at -40, 27 and 125 C; "
        "the offset bench runs at 27 C. Sample N "
        "uses seed N in both, and samples 1 to 8 are those of the locked row current_mismatch. You can renew "
        "the record with `make mismatch`, which runs at most six samples at a time.",
        "",
        "## Current before and after trim",
        "",
        "| Figure | Samples | Mean | Sigma | Least | Greatest | Unit |",
        "|---|---|---|---|---|---|---|",
        line("Chain current error before trim (code 16)", untrimmed_stats, "%", 2),
        line("Chain current after trim", current_stats, "mA", 4),
        line("Chain current error after trim, against 6.0 mA", trimmed_error, "%", 2),
        "",
        f"The specification's limit is 6.0 mA within 6% (5.64 to 6.36 mA) for every sample. {current_text}",
        "",
        "## Current over temperature after the 27 C trim",
        "",
        "Each sample is trimmed at 27 C and 1.8 V, as a tester trims, and its chain current is then measured at "
        "-40, 27 and 125 C. The search cancels each sample's mismatch at 27 C, and what is left at the ends of the "
        "range is the drift with mismatch, which the error budget takes in place of the nominal part's drift.",
        "",
        *drift_lines(by_temperature),
        "",
        "## Codes found",
        "",
        "| Code | Samples |",
        "|---|---|",
        *[f"| {code} | {histogram[code]} |" for code in sorted(histogram)],
        "",
        "Codes 0 and 31 mean that the part's bias lies outside the trim range, and the tester rejects the part. "
        + (f"{len(rejected)} samples ended on a reject code: {', '.join(map(str, rejected))}." if rejected
           else f"No sample ended on a reject code, and the codes found span {min(found.values())} to "
                f"{max(found.values())}."),
        "",
        "## Comparator offset",
        "",
        "| Figure | Samples | Mean | Sigma | Least | Greatest | Unit |",
        "|---|---|---|---|---|---|---|",
        line("Input offset at a 0.9 V common mode", offset_stats, "mV", 3),
        "",
        f"The current budget allows 0.5 mV sigma, which is 1.0% of the chain current at 3 sigma on the "
        f"{SENSE_DROP_MV} mV sense drop. The measured sigma is {offset_stats['sigma']:.3f} mV, or "
        f"{300 * offset_stats['sigma'] / SENSE_DROP_MV:.2f}% at 3 sigma, and signoff reports the row as "
        f"{offset_verdict['Status']}.",
    ]
    if missing or missing_offset:
        text += ["", "## Samples without a figure", ""]
        if missing:
            text.append(f"The trimmed bench had not finished, or gave no figure, for samples "
                        f"{', '.join(map(str, missing))}. Their logs are under "
                        "build/records/mismatch_trimmed/spec/trimmed/.")
        if missing_offset:
            text.append(f"The offset bench gave no figure for samples {', '.join(map(str, missing_offset))}.")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="mismatch record of the trimmed current and the comparator")
    parser.add_argument("--samples", type=int, default=50)
    parser.add_argument("--runs", choices=["both", "offset", "none"], default="both",
                        help="runs to make before the document is written from the last ones")
    parser.add_argument("--jobs", type=int, default=6, help="simulations at a time")
    options = parser.parse_args()

    if options.runs == "both":
        common.log(f"{options.samples} samples of the trimmed bench, {options.jobs} at a time")
        common.simulate(["signoff/ligain.toml", "trimmed", "--corner", "tt", "--samples", str(options.samples),
                         "--at", "temp=" + ",".join(str(temp) for temp in TEMPERATURES), "-j", str(options.jobs)],
                        TRIMMED)
    if options.runs in ("both", "offset"):
        common.log(f"{options.samples} samples of the comparator's offset")
        common.simulate(["records/ligain_mismatch.toml", "cmp_offset", "--corner", "tt", "--samples",
                         str(options.samples), "-j", str(options.jobs)], OFFSET)
    common.write("doc/mismatch.md", "records/mismatch.py", document(options.samples))


if __name__ == "__main__":
    common.run(main)
