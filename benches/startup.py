# ligain startup bench

import ligain_sim as sim
from trimmed import PORTS, params

# enable rises at 200 ns from a cold start, test mode off
CONTROL = """save v(xdut.rail) v(enable) v(vbond)
tran 5n 2.4u
let half = v(vbond)[length(time)-1] / 2
meas tran enable_edge when v(enable)=half rise=1
meas tran rail_final avg v(xdut.rail) from=2.3u to=2.4u
let outside = abs(v(xdut.rail) - rail_final) - 0.01*rail_final
meas tran settled when outside=0 fall=last from=200n to=2.4u
let settle = (settled - enable_edge)*1e6
echo "figure: settle_us $&settle"
echo "figure: rail_v $&rail_final"
"""


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    figures = {}
    for code in (0, 31):
        sim.log(f"start from cold at code {code}")
        values = dict(params(vdd, code, search=False), en0=0)
        deck = sim.circuit(settings, values) + PORTS
        result = sim.run(settings, f"code{code}", deck, CONTROL, ["settle_us", "rail_v"])
        figures[f"settle_us_code{code}"] = result["settle_us"]
        figures[f"rail_v_code{code}"] = result["rail_v"]
    figures["settle_us"] = max(figures["settle_us_code0"], figures["settle_us_code31"])
    return figures


if __name__ == "__main__":
    sim.main(body)
