# ligain model parameter files

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import model_fit as fit  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RUNS = Path("build") / "model_parameters"


def log(message):
    print(f"[model-params] {message}", flush=True)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Run the model bench and renew rtl/ligain_model_CORNER.params")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"unknown corner {' '.join(unknown)}")

    # Run the model bench at every corner, two at a time
    command = [arguments.signoff, "sim", "signoff/ligain.toml", "model", "--corner", ",".join(corners), "-j", "2",
               "--out", str(RUNS)]
    log("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"the model bench failed (exit code {result.returncode})")

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with local changes"

    # Copy each run's fitted set under rtl/ with the command and run that made it
    for corner in corners:
        folder = RUNS / "spec" / "model" / corner
        try:
            parameters = fit.read_parameters(ROOT / folder / "parameters.txt")
        except fit.FitError as error:
            sys.exit(str(error))
        target = ROOT / "rtl" / f"ligain_model_{corner}.params"
        title = (f"ligain model parameters at {corner}, written by make model-params: signoff sim signoff/ligain.toml "
                 f"model --corner {corner}, run folder {folder.as_posix()}, commit {commit}")
        fit.write_parameters(target, parameters, title=title)
        log(f"wrote {target.relative_to(ROOT)} (settle_ns {parameters['settle_ns']:.4g}, "
            f"decision_ns {parameters['decision_ns']:.4g}, offset_ma {parameters['offset_ma']:.4g})")


if __name__ == "__main__":
    main()
