# DAC steps from the code sweep of core_dac

import os
import re
import sys
from pathlib import Path

CODES = 32


class StepError(Exception):
    pass


def currents(log):
    """The DAC current in uA at each code, from the sweep's 'dac_code CODE CURRENT' lines."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("dac_code"):
            continue
        match = re.fullmatch(r"dac_code (\d+) ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise StepError(f"an unreadable line: {line!r}")
        code = int(match[1])
        if code in found or code >= CODES:
            raise StepError(f"code {code} printed twice or out of range")
        found[code] = float(match[2])
    if sorted(found) != list(range(CODES)):
        raise StepError(f"{CODES - len(found)} of {CODES} codes missing")
    return [found[code] for code in range(CODES)]


def steps(values):
    """Largest and smallest step between neighbouring codes, in % of the code-16 current."""
    if values[16] <= 0:
        raise StepError(f"the code-16 current is {values[16]} uA")
    differences = [high - low for low, high in zip(values, values[1:])]
    return 100 * max(differences) / values[16], 100 * min(differences) / values[16]


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"dac_steps: reading {path}")
    try:
        values = currents(path.read_text())
        largest, smallest = steps(values)
    except (OSError, StepError) as error:
        sys.exit(f"dac_steps: {error}")
    for code in (0, 16, 31):
        print(f"idac_code{code}_ua = {values[code]:.4f}")
    print(f"lsb_pct = {largest:.4f}")
    print(f"step_min_pct = {smallest:.4f}")


if __name__ == "__main__":
    main()
