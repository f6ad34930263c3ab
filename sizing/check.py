# Transistor check of the pick
from pathlib import Path

import numpy as np

from . import kit, spice, sweep
from .chain import DECOUPLING, FEED_CAPACITANCE, FEED_RESISTANCE, GROUND_INDUCTANCE, GROUND_RESISTANCE, SOURCE_METAL, STABILITY_GROUND, WIRE
from .pick import REPLICA_CURRENT, label, metal4_length, replica_fingers

CHAIN_CURRENT = 6.0e-3
BAND = (2.4e9, 2.5e9)
CENTRE = 2.45e9
COMPENSATION_ROUNDS = 6

# Rail stand-in, chain, package ground, ports and the 27 C trim of the replicas' feed to 6.0 mA
CIRCUIT = """{models}
.include {inductor}
.temp 27
{cells}

* rail stand-in: the replicas' voltage at DC only, as the pass device's loop holds it, and at RF the sense
* resistance into pass_out's capacitance, with the rail decoupling
irep 0 vrep {replica_current}
erail src 0 vrep 0 1
lhold src rail 1u
rsense rail pass_out {feed_resistance:g}
cpass pass_out 0 {feed_capacitance:g}
xdecouple rail vss sky130_fd_pr__cap_mim_m3_1 w={decoupling} l={decoupling}
{grounds}
xgm g1 {drains} vrep {pins} check_gm
xrf rfin rfout rail g1 {drains} {substrate} check_rf
{ports}
"""

PORTS = """vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"""

# A 50 ohm source resistor and load in place of the ports, because .noise takes no port source
NOISE_PORTS = """vsource source 0 dc 0 ac 1
rsource source rfin 50
rload rfout 0 50"""

TRIM = """let supply = {replica_current}
repeat 4
  op
  let supply = supply * {chain_current} / (-i(erail))
  alter irep = supply
end
"""

COMPENSATION_DECK = """* ligain sizing replica lift
{circuit}
.control
option temp=27
{trim}
op
{report}
.endc
.end
"""

NOISE_DECK = """* ligain sizing noise estimate
{circuit}
.control
option temp=27
{trim}
noise v(rfout) vsource lin 3 2.4e9 2.5e9 1
setplot previous
let nf_band = 10*log10(inoise_spectrum^2/(4*1.380649e-23*300.15*50))
let nf = nf_band[1]
echo "noise $&nf" > noise.txt
.endc
.end
"""

CHECK_DECK = """* ligain sizing check, {process}
{circuit}
.control
set wr_singlescale
option temp=27
{trim}
foreach t {temps}
  option temp=$t
  op
{stage_currents}
  echo "point {process} $t current $&supply $&i(erail) {stage_names}" > current_{{$t}}.txt
  sp lin 37 2.0e9 2.9e9
  let s11 = db(s_1_1)
  let s21 = db(s_2_1)
  let s22 = db(s_2_2)
  wrdata band_{{$t}}.txt s11 s21 s22
  sp dec {per_decade} 1e8 1e10
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
  let k_min = vecmin(k)
  let delta_max = vecmax(mag(delta))
  echo "stability $&k_min $&delta_max" > stability_{{$t}}.txt
{widen}
  sp dec {per_decade} 1e8 1e10
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
  let k_ground = vecmin(k)
{restore}
  echo "$&k_ground" >> stability_{{$t}}.txt
end
.endc
.end
"""


def _device(name, drain, gate, fingers, source):
    area_drain, area_source, perimeter_drain, perimeter_source = sweep.junctions(fingers)
    return (f"x{name} {drain} {gate} {source} {source} sky130_fd_pr__nfet_01v8 w={sweep.FINGER_WIDTH * fingers:g} "
            f"l={sweep.LENGTH:g} nf={fingers} ad={area_drain:.4g} as={area_source:.4g} "
            f"pd={perimeter_drain:.4g} ps={perimeter_source:.4g}")


def cells(design, parts, lengths):
    """The chain's two cells as the pick draws them, with the replicas' met4 lengths given in um."""
    stages = design.stages
    drains = [f"d{k}" for k in range(1, stages + 1)]
    pins = [f"pin{pin}" for pin in design.pins]
    gm = [f".subckt check_gm g1 {' '.join(drains)} vrep {' '.join(sorted(set(pins)))}"]
    gate = "g1"
    for k, drain in enumerate(drains, 1):
        gm.append(_device(f"m{k}", drain, gate, design.fingers[k - 1], f"s{k}"))
        gm.append(f"rs{k} s{k} {pins[k - 1]} {SOURCE_METAL[min(k, len(SOURCE_METAL)) - 1]:g}")
        gate = drain

    # Each replica on its own stage's ground
    for k, (fingers, length) in enumerate(zip(replica_fingers(design), lengths), 1):
        gm.append(_device(f"rep{k}", f"vrep{k}", f"vrep{k}", fingers, pins[k - 1]))
        gm.append(f"rcomp{k} vrep vrep{k} sky130_fd_pr__res_generic_m4 w={sweep.METAL4_WIDTH:g} l={length:.0f}")
    gm.append(".ends check_gm")

    def mim(name, a, b, capacitance):
        side = parts.mim_side(capacitance)
        return f"x{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={side:.1f} l={side:.1f}"

    def poly(name, a, b, resistance, body=False):
        length = parts.poly_length(resistance)
        lines = [f"x{name} {a} {b} sky130_fd_pr__res_generic_po w={sweep.POLY_WIDTH:g} l={length:.1f}"]
        # Put half the body on each end, by the kit's parasitic model, since the resistor's card has none
        if body:
            lines += [f"x{name}body{end} {node} vss sky130_fd_pr__model__parasitic__cap_p2ps w={sweep.POLY_WIDTH:g} "
                      f"l={length / 2:.2f}" for end, node in ((0, a), (1, b))]
        return lines

    rf = [f".subckt check_rf rfin rfout rail g1 {' '.join(drains)} vss",
          mim("cin", "rfin", "g1", design.input_capacitance),
          *poly("rgate", "rail", "railg", design.filter_resistance),
          mim("cgate", "railg", "vss", design.filter_capacitance),
          f"xlin railg g1 ligain_ind ind={design.input_inductance * 1e9:.2f}n",
          f"cwg1 g1 vss {WIRE:g}"]
    gate = "g1"
    for k, drain in enumerate(drains, 1):
        rf += [f"xl{k} rail {drain} ligain_ind ind={design.drain_inductance[k - 1] * 1e9:.2f}n",
               mim(f"ct{k}", drain, "rail", design.drain_capacitance[k - 1]),
               *poly(f"rf{k}", drain, gate, design.feedback[k - 1], body=True),
               f"cw{drain} {drain} vss {WIRE:g}"]
        if k == 1 and design.drain_shunt > 0:
            rf.append(mim("cshunt", drain, "vss", design.drain_shunt))
        gate = drain
    rf.append(mim("cout", gate, "rfout", design.output_capacitance))
    if design.output_inductance > 0:
        rf.append(f"xlout rfout vss ligain_ind ind={design.output_inductance * 1e9:.2f}n")
    rf.append(".ends check_rf")
    return "\n".join(gm + rf), " ".join(drains)


def _pins(design):
    return ["vss"] + [f"pin{pin}" for pin in sorted(set(design.pins))]


def _circuit(design, parts, lengths, models, ports=PORTS):
    text, drains = cells(design, parts, lengths)
    grounds = "\n".join(f"lground{k} {pin} pad{k} {GROUND_INDUCTANCE}\nrground{k} pad{k} 0 {GROUND_RESISTANCE}"
                        for k, pin in enumerate(_pins(design)))
    return CIRCUIT.format(models=models, inductor=sweep.ROOT / "cells" / "ligain_ind.spice", cells=text,
                          replica_current=REPLICA_CURRENT, decoupling=f"{parts.mim_side(DECOUPLING):.1f}",
                          drains=drains, grounds=grounds, pins=" ".join(_pins(design)[1:]),
                          substrate=f"pin{design.pins[0]}", ports=ports, feed_resistance=FEED_RESISTANCE,
                          feed_capacitance=FEED_CAPACITANCE)


def _grounds(design, inductance, scale=1.0):
    """Each ground pin's inductance, and the replicas' feed at a scale of the trimmed one."""
    return "\n".join([f"  alter lground{k} = {inductance}" for k in range(len(_pins(design)))]
                     + [f"  alter irep = supply * {scale:.6g}"])


def _trim():
    return TRIM.format(replica_current=REPLICA_CURRENT, chain_current=CHAIN_CURRENT)


def _stage_currents(design):
    return "\n".join(f"  let stage{k} = l.xrf.xl{k}.lcoil#branch" for k in range(1, design.stages + 1))


def _stage_names(design):
    return " ".join(f"$&stage{k}" for k in range(1, design.stages + 1))


def compensate(folder, design, parts, first_guess, log=print):
    """Lengths of the replicas' met4 so that each replica sits below the rail by its own stage's gate drop.

    The replicas share vrep, so their currents part by their drops; each round sets every resistor to its stage's
    gate drop over its replica's current in the last operating point (tt, 27 C, trimmed to 6.0 mA)."""
    folder = Path(folder)
    models = kit.models("tt", "typ")
    ohms = list(first_guess)
    gates = ["g1"] + [f"d{k}" for k in range(1, design.stages)]
    report = [f'echo "stage {k} $&v(rail) $&v({gate}) $&@r.xgm.rcomp{k}[i]" >> lift.txt'
              for k, gate in enumerate(gates, 1)]
    log("replica lift: met4 per replica for its own stage's gate drop (tt, 27 C, trimmed to 6.0 mA)")
    for round_ in range(1, COMPENSATION_ROUNDS + 1):
        lengths = [metal4_length(parts, value) for value in ohms]
        where = folder / f"round{round_}"
        if (where / "lift.txt").exists():
            (where / "lift.txt").unlink()
        deck = COMPENSATION_DECK.format(circuit=_circuit(design, parts, lengths, models), trim=_trim(),
                                        report="\n".join(report))
        spice.run(where, "lift", deck, expect=["lift.txt"])
        rows = [line.split() for line in (where / "lift.txt").read_text().splitlines()]
        if len(rows) != design.stages:
            raise spice.SpiceError(f"{where}/lift.txt has {len(rows)} lines for {design.stages} stages")
        drops = [float(row[2]) - float(row[3]) for row in rows]
        currents = [abs(float(row[4])) for row in rows]
        new = [drop / current for drop, current in zip(drops, currents)]
        log(f"  round {round_}: " + ", ".join(
            f"stage {k} drop {drop * 1e3:.2f} mV at {current * 1e3:.3f} mA, {value:.1f} ohm"
            for k, (drop, current, value) in enumerate(zip(drops, currents, new), 1)))
        change = max(abs(a - b) / b for a, b in zip(new, ohms))
        ohms = new
        if change < 1e-3:
            break
    return tuple(ohms)


def run(folder, design, parts, compensation, log=print):
    """Simulate the pick as transistors at the nine points and the two crossings, after a 27 C trim to 6.0 mA."""
    folder = Path(folder)
    lengths = [metal4_length(parts, value) for value in compensation]
    figures = {}
    log("transistor check of the pick (rail stand-in, replicas trimmed to 6.0 mA at 27 C)")
    for process, rescap, temps in kit.runs():
        where = folder / f"{process}_{rescap}"
        deck = CHECK_DECK.format(process=process, circuit=_circuit(design, parts, lengths, kit.models(process, rescap)),
                                 trim=_trim(), temps=" ".join(str(t) for t in temps),
                                 widen=_grounds(design, STABILITY_GROUND, sweep.CODE_31_DENSITY / sweep.DENSITY),
                                 restore=_grounds(design, GROUND_INDUCTANCE),
                                 stage_currents=_stage_currents(design), stage_names=_stage_names(design),
                                 per_decade=sweep.WIDE_POINTS_PER_DECADE)
        expect = [f"{kind}_{t}.txt" for t in temps for kind in ("band", "current", "stability")]
        spice.run(where, "check", deck, expect=expect)
        for temp in temps:
            data = np.loadtxt(where / f"band_{temp}.txt", ndmin=2)
            frequencies, s11, s21, s22 = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
            band = (frequencies >= BAND[0] - 1) & (frequencies <= BAND[1] + 1)
            centre = int(np.argmin(abs(frequencies - CENTRE)))
            words = (where / f"current_{temp}.txt").read_text().split()
            stages = [abs(float(value)) for value in words[-design.stages:]]
            replica_current, chain = float(words[4]), -float(words[5])
            k_min, delta_max, k_ground = (float(value) for value in
                                          (where / f"stability_{temp}.txt").read_text().split()[1:4])
            name = label(kit.Point(process, rescap, temp))
            figures[f"check_{name}_s21_db"] = f"{s21[centre]:.2f}"
            figures[f"check_{name}_s11_db"] = f"{s11[band].max():.2f}"
            figures[f"check_{name}_s22_db"] = f"{s22[band].max():.2f}"
            figures[f"check_{name}_peak_ghz"] = f"{frequencies[int(np.argmax(s21))] * 1e-9:.3f}"
            figures[f"check_{name}_k_min"] = f"{k_min:.2f}"
            figures[f"check_{name}_delta_max"] = f"{delta_max:.4f}"
            figures[f"check_{name}_k_ground_min"] = f"{k_ground:.2f}"
            figures[f"check_{name}_chain_ma"] = f"{chain * 1e3:.3f}"
            for k, value in enumerate(stages, 1):
                figures[f"check_{name}_stage{k}_ma"] = f"{value * 1e3:.3f}"
            log(f"  {name:9s} S21 {s21[centre]:6.2f} dB (peak {frequencies[int(np.argmax(s21))] * 1e-9:.3f} GHz)  "
                f"S11 {s11[band].max():6.2f} dB  S22 {s22[band].max():6.2f} dB  K {k_min:.2f} ({k_ground:.2f} at "
                f"{STABILITY_GROUND * 1e9:g} nH, code 31)  |delta| {delta_max:.4f}  "
                f"chain {chain * 1e3:.3f} mA ({', '.join(f'{value * 1e3:.3f}' for value in stages)}; "
                f"replicas {replica_current * 1e3:.3f} mA)")
    s21 = [float(value) for key, value in figures.items() if key.endswith("s21_db")]
    figures["check_spread_db"] = f"{max(s21) - min(s21):.2f}"
    log(f"  spread {max(s21) - min(s21):.2f} dB")

    # Estimate the noise figure at tt and 27 C; poly resistors and the coils' loss make noise, MIMs none
    where = folder / "noise"
    deck = NOISE_DECK.format(circuit=_circuit(design, parts, lengths, kit.models("tt", "typ"), NOISE_PORTS),
                             trim=_trim())
    spice.run(where, "noise", deck, expect=["noise.txt"])
    words = (where / "noise.txt").read_text().split()
    if len(words) != 2 or words[0] != "noise":
        raise spice.SpiceError(f"{where}/noise.txt is not a noise line")
    figures["check_tt_27_nf_db"] = f"{float(words[1]):.2f}"
    log(f"  noise figure at tt and 27 C, from .noise: {float(words[1]):.2f} dB")
    return figures
