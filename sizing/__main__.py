# Sizing entry point
import os

# Keep linear algebra on one thread, so that the search takes the same path on every machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse
import math
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import chain, check, kit, pick, search, sweep
from .chain import Parts
from .device import FitError
from .models import Models
from .spice import SpiceError
from .touchstone import TouchstoneError

SWEPT_FINGERS = tuple(range(2, 59, 2))
SIZING_POINTS = (kit.Point("tt", "typ", 27), kit.Point("ss", "high", 125), kit.Point("ff", "low", -40))
STAGE_COUNTS = (2, 3)

# Every stage returns through the one vss_rf pin. A pin a stage was tried: its pick spread 4.4 dB, and its
# transistor check fell to K of 0.98 at 0.2 nH and 0.47 at 0.5 nH (doc/failures/ground_inductance_dip.md).
STAGE_GROUNDS = (0, 0, 0)


def log(message):
    print(f"[sizing] {message}", flush=True)


def transformation_loss_db(first, second, q):
    """Loss of an L-section between two resistances whose coil has the given Q."""
    high, low = max(first, second), min(first, second)
    return 10 * math.log10(1 + math.sqrt(max(high / low - 1, 0.0)) / q)


def matching_loss_db(unit, q):
    """Loss of the input and output matches of one device to 50 ohm, with coils of the given Q.

    The input's series capacitance is tuned out by a coil whose loss adds to Rin, and the output's parallel
    capacitance by a shunt coil whose loss adds to 1/Rout. Each side then needs an L-section to 50 ohm."""
    omega = 2 * math.pi * unit.frequency
    input_loss = 1 / (omega * unit.cin * q)
    input_db = 10 * math.log10(1 + input_loss / unit.rin) + transformation_loss_db(50.0, unit.rin + input_loss, q)
    output_loss = omega * unit.cout / q
    output_db = (10 * math.log10(1 + output_loss * unit.rout)
                 + transformation_loss_db(50.0, 1 / (1 / unit.rout + output_loss), q))
    return input_db + output_db


def coil_q(swept, point):
    """Q of the inductor cell at the centre frequency."""
    frequencies, admittance = swept.passives.inductor_band[point]
    impedance = 1 / admittance[int(np.argmin(abs(frequencies - sweep.CENTRE)))]
    return impedance.imag / impedance.real


def screen(models, swept):
    """Maximum achievable gain per finger count, less the loss of its input and output matches."""
    log("unilateral model at 2.45 GHz (Rin, Cin series; Rout, Cout parallel): maximum achievable gain of one device,")
    log("  less the loss of its 50 ohm matches with the inductor cell's Q, an upper bound that leaves out feedback and the rail")
    log("  point       fingers  Rin/ohm  Cin/fF  Rout/ohm  Cout/fF  gm/mS   MAG/dB  IL/dB  net/dB")
    for point in SIZING_POINTS:
        q = coil_q(swept, point)
        log(f"  {point.name}: coil Q {q:.1f}")
        for fingers in (4, 8, 16, 24, 32, 40, 48, 56):
            unit = models.unit(point, fingers)
            mag = 10 * math.log10(unit.max_gain())
            loss = matching_loss_db(unit, q)
            log(f"  {point.name:10s} {fingers:7d} {unit.rin:8.2f} {unit.cin * 1e15:7.1f} {unit.rout:9.0f} "
                f"{unit.cout * 1e15:8.1f} {unit.gm * 1e3:6.2f} {mag:8.2f} {loss:6.2f} {mag - loss:7.2f}")


# The judge of the running search, shared with the forked search processes
_judge = None


def _optimise(stages, seed, generations):
    """One stage count's search in its own process; its log lines come back with its design."""
    lines = []
    design = search.optimise(_judge, stages, seed, generations, log=lines.append, grounds=STAGE_GROUNDS)
    return design, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing", description="Size the ligain RF chain.")
    parser.add_argument("--out", default="build/sizing/pick.txt", help="pick file to write")
    parser.add_argument("--work", default=None, help="folder for the ngspice runs (default: beside the pick)")
    parser.add_argument("--generations", type=int, default=120, help="search generations per stage count")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--no-check", action="store_true", help="skip the transistor check of the pick")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    work = Path(arguments.work) if arguments.work else out.parent / "work"
    started = time.time()

    try:
        log(f"two-port sweep of nfet_01v8, {sweep.FINGER_WIDTH:g} um fingers, L = {sweep.LENGTH:g} um, "
            f"{sweep.DENSITY * 1e6:g} uA/um, Vgs = Vds")
        swept = sweep.run(work / "sweep", SWEPT_FINGERS, log=log)
        models = Models(swept, sweep.CENTRE)
        parts = Parts(swept, models)
        screen(models, swept)

        # sweep again at code 31's density for the stability case with the wide grounds
        log(f"two-port sweep at code 31's {sweep.CODE_31_DENSITY * 1e6:.1f} uA/um, for K with the wide grounds")
        swept_high = sweep.run(work / "sweep_code31", SWEPT_FINGERS, log=log, density=sweep.CODE_31_DENSITY)
        parts_high = Parts(swept_high, Models(swept_high, sweep.CENTRE))

        log(f"search of the loaded network as drawn at the nine points and the two crossings: package ground "
            f"{chain.GROUND_INDUCTANCE * 1e9:g} nH on vss and on the stages' pins {STAGE_GROUNDS[:2]}, poly bodies, "
            f"and K with {chain.STABILITY_GROUND * 1e9:g} nH on each ground at code 31's density")
        global _judge
        judge = _judge = search.Judge(parts, code_31=parts_high)
        # The stage counts search independently with the same seed, so each runs in a process of its own and
        # finds what it would find alone; their logs are printed in order once both are done
        with ProcessPoolExecutor(len(STAGE_COUNTS), mp_context=multiprocessing.get_context("fork")) as pool:
            found = [pool.submit(_optimise, stages, arguments.seed, arguments.generations) for stages in STAGE_COUNTS]
            found = [future.result() for future in found]
        candidates = []
        for stages, (optimum, lines) in zip(STAGE_COUNTS, found):
            for line in lines:
                log(line)
            design = pick.quantised(optimum, parts)
            score = judge.score(design)
            log(f"  {stages} stages: fingers {design.fingers}, S21 {score.s21_db.min():.2f} to {score.s21_db.max():.2f} dB, "
                f"spread {score.spread_db:.2f} dB, S11 {score.s11_db.max():.2f} dB, S22 {score.s22_db.max():.2f} dB, "
                f"peak {score.peak_hz.min() * 1e-9:.3f} to {score.peak_hz.max() * 1e-9:.3f} GHz, K {score.k_min:.2f}, "
                f"K {score.k_ground_min:.2f} at {chain.STABILITY_GROUND * 1e9:g} nH")
            candidates.append((score.cost, stages, design, score))
        cost, stages, design, score = min(candidates, key=lambda item: (item[0], item[1]))
        log(f"picked {stages} stages (lowest cost {cost:.2f}; fewer stages win a tie)")
        log(f"  margins to the specification: S21 {score.s21_db.min() - 12:.2f} dB over 12 dB, spread "
            f"{4 - score.spread_db:.2f} dB under 4 dB, S11 {-7 - score.s11_db.max():.2f} dB under -7 dB, "
            f"S22 {-10 - score.s22_db.max():.2f} dB under -10 dB, K {score.k_min - 1:.2f} over 1 "
            f"({score.k_ground_min - 1:.2f} at {chain.STABILITY_GROUND * 1e9:g} nH), "
            f"|delta| {1 - score.delta_max:.4f} under 1")
        missed = [name for name, bad in (("S21 of 13 dB", score.s21_db.min() < 13), ("spread of 3 dB", score.spread_db > 3),
                                         ("S11 of -10 dB", score.s11_db.max() > -10),
                                         ("S22 of -12 dB", score.s22_db.max() > -12), ("K of 1.3", score.k_min < 1.3),
                                         (f"K of {search.TARGET_K_GROUND:g} at 0.5 nH and code 31", score.k_ground_min < search.TARGET_K_GROUND),
                                         ("gain peak in 2.4 to 2.5 GHz",
                                          score.peak_hz.min() < 2.4e9 or score.peak_hz.max() > 2.5e9)) if bad]
        if missed:
            log(f"  warning: the pick misses the design target of {', '.join(missed)}")

        guess = pick.compensation(design, parts)
        deficits, _ = pick.gate_deficits(design, parts)
        log(f"  gate deficits at 27 C: {', '.join(f'{value * 1e3:.1f} mV' for value in deficits)}; first guess of the "
            f"replicas' metal {', '.join(f'{value:.1f} ohm' for value in guess)}")
        compensation = check.compensate(work / "lift", design, parts, guess, log=log)

        checked = None
        if not arguments.no_check:
            checked = check.run(work / "check", design, parts, compensation, log=log)
        pick.write(out, design, parts, compensation, score, checked)
        log(f"wrote {out} in {time.time() - started:.0f} s")
    except (SpiceError, TouchstoneError, FitError, FileNotFoundError) as error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
