# Two-port and passive runs
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, spice, touchstone

FINGER_WIDTH = 2.0
LENGTH = 0.15
DENSITY = 50e-6

# The DAC gives 750 uA at code 31 against 601 uA at code 16, so the chain runs 1.248 times its trimmed density there
CODE_31_DENSITY = DENSITY * 750 / 601
BAND = (2.4e9, 2.45e9, 2.5e9)
CENTRE = 2.45e9
PASSIVE_BAND = (2.0e9, 2.9e9, 37)
# as the stability benches sample, so that a narrow dip of K is not missed between two points
WIDE_POINTS_PER_DECADE = 40
POLY_WIDTH = 1.0
POLY_LENGTH = 20.0
MIM_SIDES = (10.0, 40.0)
METAL4_WIDTH = 0.4
METAL4_LENGTH = 100.0
ROOT = Path(__file__).resolve().parent.parent


def junctions(fingers, width=FINGER_WIDTH):
    """ad, as, pd and ps of a device of fingers x width, with 0.29 um diffusions shared between fingers."""
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (drains * width * 0.29, sources * width * 0.29, 2 * drains * (width + 0.29), 2 * sources * (width + 0.29))


NFET = ("sky130_fd_pr__nfet_01v8 w={{wf*fingers}} l={length} nf={{fingers}} "
        "ad={{int((fingers+1)/2)*wf*0.29}} as={{int((fingers+2)/2)*wf*0.29}} "
        "pd={{2*int((fingers+1)/2)*(wf+0.29)}} ps={{2*int((fingers+2)/2)*(wf+0.29)}}")

DECK = """* ligain sizing two-ports, {process}
{models}
.param fingers={first} wf={finger_width} density={density}
.temp 27

* replica bias, Vgs = Vds at the chain's density
irep 0 rep {{density*wf*fingers}}
xrep rep rep 0 0 {nfet}
ebias bias 0 rep 0 1

* bias tees and the device under test, gate at port 1
lgate bias gate 1
ldrain bias drain 1
cgate p1 gate 1
cdrain p2 drain 1
xdut drain gate 0 0 {nfet}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50

* passives: the inductor cell at 1 nH, a poly resistor, two MIM capacitors and a met4 resistor
iind 0 nind dc 0 ac 1
xind nind 0 ligain_ind ind=1n
ipoly 0 npoly dc 0 ac 1
xpoly npoly 0 sky130_fd_pr__res_generic_po w={poly_width} l={poly_length}
imim1 0 nmim1 dc 0 ac 1
xmim1 nmim1 0 sky130_fd_pr__cap_mim_m3_1 w={mim1} l={mim1}
rmim1 nmim1 0 1e12
imim2 0 nmim2 dc 0 ac 1
xmim2 nmim2 0 sky130_fd_pr__cap_mim_m3_1 w={mim2} l={mim2}
rmim2 nmim2 0 1e12
im4 0 nm4 dc 0 ac 1
rm4 nm4 0 sky130_fd_pr__res_generic_m4 w={metal4_width} l={metal4_length}

* the body of the same poly resistor to the substrate, by the kit's own parasitic model
ibody 0 nbody dc 0 ac 1
xbody nbody 0 sky130_fd_pr__model__parasitic__cap_p2ps w={poly_width} l={poly_length}
rbody nbody 0 1e12

.include {inductor}

.control
set wr_singlescale
set wr_vecnames
let Rbase = 50
foreach t {temps}
  option temp=$t
  ac lin {passive_points} {passive_start} {passive_stop}
  wrdata passive_band_{{$t}}.txt v(nind) v(npoly) v(nmim1) v(nmim2) v(nm4) v(nbody)
  ac dec {per_decade} {wide_start} {wide_stop}
  wrdata passive_wide_{{$t}}.txt v(nind)
end
foreach n {fingers}
  alterparam fingers=$n
  reset
  foreach t {temps}
    option temp=$t
    sp lin 3 {band_start} {band_stop}
    wrs2p band_{{$n}}_{{$t}}.s2p
    sp dec {per_decade} {wide_start} {wide_stop}
    wrs2p wide_{{$n}}_{{$t}}.s2p
  end
end
.endc
.end
"""


@dataclass
class Passives:
    """Per point: the inductor cell's admittance at 1 nH, poly and met4 resistance per um at the design widths, MIM
    area and edge, and the poly body's capacitance per um."""
    inductor_band: dict = field(default_factory=dict)
    inductor_wide: dict = field(default_factory=dict)
    poly_per_um: dict = field(default_factory=dict)
    mim_area: dict = field(default_factory=dict)
    mim_edge: dict = field(default_factory=dict)
    metal4_per_um: dict = field(default_factory=dict)
    poly_body_per_um: dict = field(default_factory=dict)


@dataclass
class Sweep:
    fingers: tuple
    band: dict = field(default_factory=dict)
    wide: dict = field(default_factory=dict)
    wide_frequencies: np.ndarray = None
    passives: Passives = field(default_factory=Passives)


def deck(process, rescap, fingers, temps=kit.TEMPS, density=DENSITY):
    return DECK.format(process=process, models=kit.models(process, rescap), first=fingers[0],
                       finger_width=FINGER_WIDTH, density=density, nfet=NFET.format(length=LENGTH),
                       poly_width=POLY_WIDTH, poly_length=POLY_LENGTH, mim1=MIM_SIDES[0], mim2=MIM_SIDES[1],
                       inductor=ROOT / "cells" / "ligain_ind.spice", temps=" ".join(str(t) for t in temps),
                       band_start=BAND[0], band_stop=BAND[-1], passive_start=PASSIVE_BAND[0],
                       passive_stop=PASSIVE_BAND[1], passive_points=PASSIVE_BAND[2], metal4_width=METAL4_WIDTH,
                       metal4_length=METAL4_LENGTH, per_decade=WIDE_POINTS_PER_DECADE,
                       wide_start=0.1e9, wide_stop=10e9, fingers=" ".join(str(n) for n in fingers))


def _read_columns(path):
    """Complex columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not Path(path).is_file():
        raise spice.SpiceError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    frequencies = data[:, 0]
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return frequencies, values


def run(folder, fingers, log=print, density=DENSITY):
    """Run the two-port sweep and the passive probes at every point, one ngspice run per process."""
    folder = Path(folder)
    result = Sweep(tuple(fingers))
    for process, rescap, temps in kit.runs():
        where = folder / f"{process}_{rescap}"
        expect = [f"{kind}_{n}_{t}.s2p" for n in fingers for t in temps for kind in ("band", "wide")]
        log(f"  ngspice: {process} with {rescap} passives, {len(fingers)} finger counts at {temps} C, "
            f"{density * 1e6:.1f} uA/um")
        spice.run(where, "sweep", deck(process, rescap, fingers, temps, density), expect=expect)
        for temp in temps:
            point = kit.Point(process, rescap, temp)
            for n in fingers:
                result.band[point, n] = touchstone.read(where / f"band_{n}_{temp}.s2p")
                frequencies, s, z0 = touchstone.read(where / f"wide_{n}_{temp}.s2p")
                result.wide[point, n] = (frequencies, s, z0)
                result.wide_frequencies = frequencies
            _passives(result.passives, point, where)
    return result


def _passives(passives, point, where):
    frequencies, values = _read_columns(where / f"passive_band_{point.temp}.txt")
    omega = 2 * np.pi * frequencies
    centre = int(np.argmin(abs(frequencies - CENTRE)))
    passives.inductor_band[point] = (frequencies, 1 / values[:, 0])
    wide_frequencies, wide_values = _read_columns(where / f"passive_wide_{point.temp}.txt")
    passives.inductor_wide[point] = (wide_frequencies, 1 / wide_values[:, 0])
    passives.poly_per_um[point] = values[centre, 1].real / POLY_LENGTH
    passives.metal4_per_um[point] = values[centre, 4].real / METAL4_LENGTH
    passives.poly_body_per_um[point] = (1 / (1j * omega[centre] * values[centre, 5])).real / POLY_LENGTH

    # Solve capacitance = area * (side + edge)^2 from the two squares
    small, large = (1 / (1j * omega[centre] * values[centre, 2])).real, (1 / (1j * omega[centre] * values[centre, 3])).real
    ratio = np.sqrt(large / small)
    edge = (MIM_SIDES[1] - ratio * MIM_SIDES[0]) / (ratio - 1)
    passives.mim_area[point] = small / (MIM_SIDES[0] + edge) ** 2
    passives.mim_edge[point] = edge
