# Batched chain model against the plain nodal model
from types import SimpleNamespace

import numpy as np
import pytest

from sizing import kit
from sizing.chain import Batch, Design, Parts, s_parameters
from sizing.device import Unilateral

FREQUENCIES = np.array([2.4e9, 2.45e9, 2.5e9])
WIDE = np.array([1e8, 1e9, 1e10])


def coil_per_nh(frequencies, temp):
    metal = 1.0 * (1 + 3.5e-3 * (temp - 27))
    return np.array([1 / (metal + 2j * np.pi * f * 1e-9) + 1 / 441.0 for f in frequencies])


def fake_parts():
    unit = Unilateral(2.45e9, 200.0, 3e-15, 40e3, 1e-15, 0.7e-3, 0.5e-15)
    passives = SimpleNamespace(inductor_band={}, inductor_wide={}, poly_per_um={}, mim_area={}, mim_edge={},
                               poly_body_per_um={})
    for number, point in enumerate(kit.SEARCH_POINTS):
        passives.inductor_band[point] = (FREQUENCIES, coil_per_nh(FREQUENCIES, point.temp))
        passives.inductor_wide[point] = (WIDE, coil_per_nh(WIDE, point.temp))
        passives.poly_per_um[point] = 51.0 * (1 + 0.01 * number)
        passives.mim_area[point] = 2e-15 * (1 + 0.02 * number)
        passives.mim_edge[point] = 0.15
        passives.poly_body_per_um[point] = 0.106e-15 * (1 + 0.02 * number)
    sweep = SimpleNamespace(passives=passives, wide_frequencies=WIDE)

    class Models:
        counts = np.array([2, 60])

        def admittance(self, point, fingers, frequency):
            scale = 1 + 0.01 * kit.SEARCH_POINTS.index(point)
            return unit.scaled(fingers * scale).admittance(frequency)

        def measured(self, point, fingers, frequency):
            return self.admittance(point, fingers, frequency)

    return Parts(sweep, Models())


def design(output_inductance=0.0, grounds=(), shunt=0.0):
    return Design((30, 30), (600.0, 6000.0), (9.8e-9, 9.0e-9), (0.3e-12, 0.25e-12), 7e-9, 1.2e-12, 0.35e-12,
                  output_inductance, 0.05e-12, 700.0, 10e-12, grounds, shunt)


@pytest.mark.parametrize("output_inductance, grounds, shunt", [
    (0.0, (), 0.0), (6e-9, (0, 0), 0.0), (0.0, (0, 1), 0.0), (0.0, (1, 0), 0.15e-12)])
def test_batch_matches_the_nodal_model(output_inductance, grounds, shunt):
    print(f"batched model against the nodal model, output coil {output_inductance * 1e9:g} nH, grounds {grounds}, "
          f"drain shunt {shunt * 1e12:g} pF")
    parts = fake_parts()
    chosen = design(output_inductance, grounds, shunt)
    for ground in (0.2e-9, 0.5e-9):
        batch = Batch(parts, ground_inductance=ground).s_parameters(chosen)
        for i, point in enumerate(kit.SEARCH_POINTS):
            for j, frequency in enumerate(FREQUENCIES):
                plain = s_parameters(chosen, parts, point, frequency, ground_inductance=ground)
                assert np.allclose(batch[i, j], plain, rtol=1e-9, atol=1e-12), (point, frequency)


def test_ground_pins_matter():
    print("one ground pin for both stages against one apiece, in both orders, and more inductance")
    parts = fake_parts()
    point = kit.SEARCH_POINTS[0]
    shared = s_parameters(design(grounds=(0, 0)), parts, point, 2.45e9)
    assert np.allclose(s_parameters(design(), parts, point, 2.45e9), shared)
    apart = s_parameters(design(grounds=(0, 1)), parts, point, 2.45e9)
    swapped = s_parameters(design(grounds=(1, 0)), parts, point, 2.45e9)
    assert np.allclose(apart, swapped), "the pins' numbers must not matter, only which stages share one"
    assert not np.allclose(apart, shared, rtol=1e-3)
    wider = s_parameters(design(grounds=(0, 0)), parts, point, 2.45e9, ground_inductance=0.5e-9)
    assert not np.allclose(wider, shared, rtol=1e-3)


def test_resistor_bodies_load_the_nodes():
    print("poly bodies: the kit's coefficient loads the chain, a zero coefficient leaves it bare")
    parts = fake_parts()
    point = kit.SEARCH_POINTS[0]
    with_bodies = s_parameters(design(), parts, point, 2.45e9)
    for key in parts.sweep.passives.poly_body_per_um:
        parts.sweep.passives.poly_body_per_um[key] = 0.0
    bare = s_parameters(design(), parts, point, 2.45e9)
    assert not np.allclose(with_bodies, bare, rtol=1e-4)
