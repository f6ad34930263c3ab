# ligain logic bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ligain_ctrl.sv", ROOT / "rtl" / "ligain_model.sv"]
SEARCH = ["checks", "failures"]
RESET = ["checks", "unknown_outputs", "failures"]
SHORT_WAIT = ["checks", "missed_codes", "failures"]

# The model bench's fitted sets, renewed by make model-params
PARAMETER_SETS = {corner: ROOT / "rtl" / f"ligain_model_{corner}.params" for corner in ("tt", "slow", "fast")}
TIMEOUT_S = 300


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"[logic_bench] {message}", flush=True)


def read_figures(text, names):
    """Counts that a bench prints as 'name = number', each exactly once."""
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        for name in names:
            if not re.match(rf"{name}\b", stripped):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", stripped)
            if match is None:
                raise BenchError(f"unparsed figure line: {stripped}")
            if name in values:
                raise BenchError(f"{name} printed twice")
            values[name] = int(match.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("no value for " + " ".join(missing))
    return values


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(folder, name):
    """Compile one bench with the RTL and the model."""
    binary = folder / f"{name}.vvp"
    source = ROOT / "benches" / "logic" / f"{name}.sv"
    log(f"compiling {source.relative_to(ROOT)}")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *map(str, SOURCES), str(source)],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or "sorry" in compiled.stderr:
        raise BenchError(f"{name} did not compile: {compiled.stderr.strip()}")
    return binary


def run_bench(folder, binary, figures, corner=None):
    """Run a compiled bench, on a corner's fitted set where one is given, and return its counts."""
    name = binary.stem if corner is None else f"{binary.stem}_{corner}"
    arguments = []
    if corner is not None:
        path = PARAMETER_SETS[corner]
        if not path.exists():
            raise BenchError(f"missing {path}: run make model-params")
        arguments.append(f"+parameters={path}")
    log(f"running {name}")
    try:
        result = subprocess.run([tool("vvp"), "-n", str(binary), *arguments], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} ran over {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    for line in output.splitlines():
        if not any(re.match(rf"{figure}\b", line) for figure in figures):
            log(line)
    if result.returncode != 0 or "FATAL" in output:
        raise BenchError(f"{name} stopped with exit code {result.returncode}; see {folder / (name + '.log')}")
    values = read_figures(output, figures)
    if values["checks"] == 0:
        raise BenchError(f"{name} ran no checks")
    log(f"{name}: {values['checks']} checks, {values['failures']} failed")
    return values


def summary(searches, reset, short_waits):
    """The bench's figures. A short-wait run that misses no code counts as one failed check."""
    if not searches or not short_waits:
        raise BenchError("no search or short-wait run to count")
    still_found = sum(1 for run in short_waits if run["missed_codes"] == 0)
    return {
        "failures": (sum(run["failures"] for run in searches) + reset["failures"]
                     + sum(run["failures"] for run in short_waits) + still_found),
        "unknown_outputs": reset["unknown_outputs"],
        "short_wait_missed": int(still_found == 0),
        "short_wait_missed_codes": min(run["missed_codes"] for run in short_waits),
    }


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)

        # Search on each corner's fitted timing, reset, and the short-wait copy on each set
        search = compile_bench(folder, "ligain_ctrl_tb")
        searches = [run_bench(folder, search, SEARCH, corner) for corner in PARAMETER_SETS]
        reset = run_bench(folder, compile_bench(folder, "ligain_reset_tb"), RESET)
        short_wait = compile_bench(folder, "ligain_short_wait_tb")
        short_waits = [run_bench(folder, short_wait, SHORT_WAIT, corner) for corner in PARAMETER_SETS]
        for corner, run in zip(PARAMETER_SETS, short_waits):
            log(f"short wait on the {corner} set: {run['missed_codes']} of {run['checks']} codes missed")
        figures = summary(searches, reset, short_waits)
    except BenchError as error:
        print(f"bench failed: {error}", flush=True)
        sys.exit(1)

    for name, number in figures.items():
        print(f"{name} = {number}", flush=True)


if __name__ == "__main__":
    main()
