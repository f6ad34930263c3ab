# ligain logic bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ligain_ctrl.sv", ROOT / "rtl" / "ligain_model.sv"]
BENCHES = {
    "ligain_ctrl_tb": ["checks", "failures"],
    "ligain_reset_tb": ["checks", "unknown_outputs", "failures"],
}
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


def run_bench(folder, name, figures):
    """Compile one bench with the RTL and the model, run it, and return its counts."""
    binary = folder / f"{name}.vvp"
    source = ROOT / "benches" / "logic" / f"{name}.sv"
    log(f"compiling {source.relative_to(ROOT)}")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *map(str, SOURCES), str(source)],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or "sorry" in compiled.stderr:
        raise BenchError(f"{name} did not compile: {compiled.stderr.strip()}")

    log(f"running {binary.name}")
    try:
        result = subprocess.run([tool("vvp"), "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} ran over {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    for line in output.splitlines():
        if not any(re.match(rf"{name}\b", line) for name in figures):
            log(line)
    if result.returncode != 0:
        raise BenchError(f"{name} stopped with exit code {result.returncode}; see {folder / (name + '.log')}")
    values = read_figures(output, figures)
    if values["checks"] == 0:
        raise BenchError(f"{name} ran no checks")
    log(f"{name}: {values['checks']} checks, {values['failures']} failed")
    return values


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        search, reset = (run_bench(folder, name, figures) for name, figures in BENCHES.items())
    except BenchError as error:
        print(f"bench failed: {error}", flush=True)
        sys.exit(1)

    # Value errors of the reset bench count as failed checks too
    print(f"failures = {search['failures'] + reset['failures']}", flush=True)
    print(f"unknown_outputs = {reset['unknown_outputs']}", flush=True)


if __name__ == "__main__":
    main()
