# Transistor check of the pick
from pathlib import Path

import numpy as np

from . import kit, spice, sweep
from .chain import DECOUPLING, WIRE
from .pick import REPLICA_CURRENT

CHAIN_CURRENT = 6.0e-3

DECK = """* ligain sizing check, {process}
{models}
.include {inductor}
.temp 27
{cells}

* rail stand-in: the replica's voltage through a bond wire, with the rail decoupling
irep 0 vrep {replica_current}
erail src 0 vrep 0 1
lbond src bond 1n
rbond bond rail 0.2
xdecouple rail 0 sky130_fd_pr__cap_mim_m3_1 w={decoupling} l={decoupling}
xgm g1 {drains} vrep 0 check_gm
xrf rfin rfout rail g1 {drains} 0 check_rf
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
option temp=27
let supply = {replica_current}
repeat 3
  op
  let supply = supply * {chain_current} / (-i(erail))
  alter irep = supply
end
foreach t {temps}
  option temp=$t
  op
  echo "point {process} $t current $&supply $&i(erail)" > current_{{$t}}.txt
  sp lin 3 2.4e9 2.5e9
  let s11 = db(s_1_1)
  let s21 = db(s_2_1)
  wrdata band_{{$t}}.txt s11 s21
end
.endc
.end
"""


def _device(name, drain, gate, fingers):
    area_drain, area_source, perimeter_drain, perimeter_source = sweep.junctions(fingers)
    return (f"x{name} {drain} {gate} vss vss sky130_fd_pr__nfet_01v8 w={sweep.FINGER_WIDTH * fingers:g} "
            f"l={sweep.LENGTH:g} nf={fingers} ad={area_drain:.4g} as={area_source:.4g} "
            f"pd={perimeter_drain:.4g} ps={perimeter_source:.4g}")


def cells(design, parts, replica, compensation):
    stages = design.stages
    drains = [f"d{k}" for k in range(1, stages + 1)]
    gm = [f".subckt check_gm g1 {' '.join(drains)} vrep vss"]
    gate = "g1"
    for k, drain in enumerate(drains, 1):
        gm.append(_device(f"m{k}", drain, gate, design.fingers[k - 1]))
        gate = drain
    gm.append(_device("rep", "vreplica", "vreplica", replica))
    gm.append(f"rcomp vrep vreplica {compensation:.2f} tc1=3.424e-3 tc2=-7.739e-7")
    gm.append(".ends check_gm")

    def mim(name, a, b, capacitance):
        side = parts.mim_side(capacitance)
        return f"x{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={side:.1f} l={side:.1f}"

    def poly(name, a, b, resistance):
        return f"x{name} {a} {b} sky130_fd_pr__res_generic_po w={sweep.POLY_WIDTH:g} l={parts.poly_length(resistance):.1f}"

    rf = [f".subckt check_rf rfin rfout rail g1 {' '.join(drains)} vss",
          mim("cin", "rfin", "g1", design.input_capacitance),
          poly("rgate", "rail", "railg", design.filter_resistance),
          mim("cgate", "railg", "vss", design.filter_capacitance),
          f"xlin railg g1 ligain_ind ind={design.input_inductance * 1e9:.2f}n",
          f"cwg1 g1 vss {WIRE:g}"]
    gate = "g1"
    for k, drain in enumerate(drains, 1):
        rf += [f"xl{k} rail {drain} ligain_ind ind={design.drain_inductance[k - 1] * 1e9:.2f}n",
               mim(f"ct{k}", drain, "rail", design.drain_capacitance[k - 1]),
               poly(f"rf{k}", drain, gate, design.feedback[k - 1]),
               f"cw{drain} {drain} vss {WIRE:g}"]
        gate = drain
    rf.append(mim("cout", gate, "rfout", design.output_capacitance))
    if design.output_inductance > 0:
        rf.append(f"xlout rfout vss ligain_ind ind={design.output_inductance * 1e9:.2f}n")
    rf.append(".ends check_rf")
    return "\n".join(gm + rf), " ".join(drains)


def run(folder, design, parts, replica, compensation, log=print):
    """Simulate the pick as transistors at the nine points, after a 27 C trim to 6.0 mA, and compare."""
    folder = Path(folder)
    text, drains = cells(design, parts, replica, compensation)
    decoupling = parts.mim_side(DECOUPLING)
    figures = {}
    log("transistor check of the pick (rail stand-in, replica trimmed to 6.0 mA at 27 C)")
    for process, rescap in kit.PROCESSES:
        deck = DECK.format(process=process, models=kit.models(process, rescap), inductor=sweep.ROOT / "cells" / "ligain_ind.spice",
                           cells=text, replica_current=REPLICA_CURRENT, decoupling=f"{decoupling:.1f}", drains=drains,
                           chain_current=CHAIN_CURRENT, temps=" ".join(str(t) for t in kit.TEMPS))
        expect = [f"{kind}_{t}.txt" for t in kit.TEMPS for kind in ("band", "current")]
        spice.run(folder / process, "check", deck, expect=expect)
        for temp in kit.TEMPS:
            data = np.loadtxt(folder / process / f"band_{temp}.txt", skiprows=0, ndmin=2)
            s11, s21 = data[:, 1], data[:, 2]
            words = (folder / process / f"current_{temp}.txt").read_text().split()
            replica_current, chain = float(words[-2]), -float(words[-1])
            name = f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"
            figures[f"check_{name}_s21_db"] = f"{s21[1]:.2f}"
            figures[f"check_{name}_s11_db"] = f"{s11.max():.2f}"
            figures[f"check_{name}_chain_ma"] = f"{chain * 1e3:.3f}"
            log(f"  {name:9s} S21 {s21[1]:6.2f} dB  S11 {s11.max():6.2f} dB  chain {chain * 1e3:.3f} mA "
                f"(replica {replica_current * 1e3:.3f} mA)")
    s21 = [float(value) for key, value in figures.items() if key.endswith("s21_db")]
    figures["check_spread_db"] = f"{max(s21) - min(s21):.2f}"
    log(f"  spread {max(s21) - min(s21):.2f} dB")
    return figures
