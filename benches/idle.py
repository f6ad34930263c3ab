# ligain idle bench

import ligain_sim as sim
from failure_modes import base, deck, transient

# trim pins high while off, which leaks about 2 uA more at fast than code 0
IDLE_CODE = 31


def idle(settings, vdd):
    """Supply current with enable low and the clock stopped, from a transient."""
    values = dict(base(vdd, IDLE_CODE), clock=0, ton=1, te1=0)
    lines = ["let supply_current = -1e6*i(vsupply)",
             "meas tran idle_ua avg supply_current from=1.5u to=2u", 'echo "figure: idle_ua $&idle_ua"']
    for name, node in (("rail_v", "xdut.rail"), ("gate_v", "xdut.pass_gate"), ("iref_v", "iref")):
        lines += [f"meas tran idle_{name} avg v({node}) from=1.5u to=2u", f'echo "figure: idle_{name} $&idle_{name}"']
    control = transient("2u", ["i(vsupply)", "v(xdut.rail)", "v(xdut.pass_gate)", "v(iref)"], lines)
    return sim.run(settings, "idle", deck(settings, values), control,
                   ["idle_ua", "idle_rail_v", "idle_gate_v", "idle_iref_v"])


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    sim.log("enable low, clock stopped")
    return idle(settings, vdd)


if __name__ == "__main__":
    sim.main(body)
