# ligain startup bench

import ligain_sim as sim
from trimmed import PORTS, params

# enable rises at 200 ns from a cold start, test mode off
CONTROL = """save v(xdut.rail) v(enable) v(vbond) v(xdut.vrep) v(vdd) v(xdut.pass_out) v(xdut.pass_gate)
tran 5n 2.4u
let half = v(vbond)[length(time)-1] / 2
meas tran enable_edge when v(enable)=half rise=1
meas tran rail_final avg v(xdut.rail) from=2.3u to=2.4u
let outside = abs(v(xdut.rail) - rail_final) - 0.01*rail_final
meas tran settled when outside=0 fall=last from=200n to=2.4u
let settle = (settled - enable_edge)*1e6
echo "figure: settle_us $&settle"
echo "figure: rail_v $&rail_final"
let rail_error = 1000*(v(xdut.rail) - v(xdut.vrep))
let pass_vsd = v(vdd) - v(xdut.pass_out)
meas tran rail_error_mv avg rail_error from=2.3u to=2.4u
meas tran pass_vsd_v avg pass_vsd from=2.3u to=2.4u
meas tran pass_gate_v avg v(xdut.pass_gate) from=2.3u to=2.4u
echo "figure: rail_error_mv $&rail_error_mv"
echo "figure: pass_vsd_v $&pass_vsd_v"
echo "figure: pass_gate_v $&pass_gate_v"
"""


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    figures = {}
    for code in (0, 31):
        sim.log(f"start from cold at code {code}")
        values = dict(params(vdd, code, search=False), en0=0)
        deck = sim.circuit(settings, values) + PORTS
        result = sim.run(settings, f"code{code}", deck, CONTROL,
                         ["settle_us", "rail_v", "rail_error_mv", "pass_vsd_v", "pass_gate_v"])
        for name in ("settle_us", "rail_v", "rail_error_mv", "pass_vsd_v", "pass_gate_v"):
            figures[f"{name}_code{code}"] = result[name]
    figures["settle_us"] = max(figures["settle_us_code0"], figures["settle_us_code31"])
    return figures


if __name__ == "__main__":
    sim.main(body)
