# ngspice runs
import os
import re
import subprocess
from pathlib import Path

START_UP = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


class SpiceError(RuntimeError):
    pass


def run(folder, name, deck, expect=(), timeout=120):
    """Run one deck in its folder and return the log. Fails on an ngspice error or a missing output file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(START_UP)
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=_environment(folder))
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed or not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran over {timeout} s on {folder / name}.sp") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if done.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {folder / name}.sp: {detail} (log in {folder / name}.log)")
    missing = [path for path in expect if not (folder / path).is_file()]
    if missing:
        raise SpiceError(f"ngspice wrote no {', '.join(map(str, missing[:3]))} for {folder / name}.sp")
    return log


def _environment(folder):
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(folder)
    environment.setdefault("OMP_NUM_THREADS", "1")
    return environment
