# ligain stability bench

import argparse

import ligain_sim as sim
from trimmed import PORTS, params


def body():
    parser = argparse.ArgumentParser(description="Rollett K and |delta| at codes 0, 16 and 31.")
    parser.add_argument("--ground", help="inductance of each package ground, in place of the harness's 0.2 nH")
    ground = parser.parse_args().ground
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    worst_k, worst_delta = None, None
    for code in (0, 16, 31):
        sim.log(f"S-parameters at code {code}" + (f" with {ground}H on each ground" if ground else ""))
        # The harness sets lground after the bench's parameters, so a ground of the bench's own comes last.
        deck = sim.circuit(settings, params(vdd, code, search=False)) + PORTS
        if ground:
            deck += f"\n.param lground={ground}\n"
        control = f"""sp dec 40 0.1g 10g
let Rbase = 50
wrs2p code{code}.s2p
echo "figure: written 1"
"""
        sim.run(settings, f"code{code}", deck, control, ["written"])
        network = sim.read_touchstone(f"{settings['SIGNOFF_DIR']}/code{code}.s2p")
        k, delta = sim.rollett(network)
        sim.log(f"code {code}: lowest K {k.min():.3f} at {network.f[k.argmin()] / 1e9:.2f} GHz, "
                f"highest |delta| {delta.max():.3f}")
        worst_k = k.min() if worst_k is None else min(worst_k, k.min())
        worst_delta = delta.max() if worst_delta is None else max(worst_delta, delta.max())
    return {"k_min": float(worst_k), "delta_max": float(worst_delta)}


if __name__ == "__main__":
    sim.main(body)
