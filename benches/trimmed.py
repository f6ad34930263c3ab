# ligain trimmed bench

import ligain_sim as sim

# each stage's drain coil, with its parallel loss
STAGES = sim.STAGE_CURRENTS
PORTS = """
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
"""
NOMINAL_MA = 6.0


def params(vsup, code, search):
    values = {"vsup": vsup, "clock": 1 if search else 0, "pulses": 0, "en0": 0 if search else 1, "ton": "200n", "te0": 0,
              "te1": 1 if search else 0, "tten": "500n"}
    values.update(sim.code_bits(code))
    return values


def stage_currents(settings, name, vsup, code, temperature=None):
    """Chain current, drawn from the rail through the three coils, and each stage's drain coil current, in an
    operating point at the corner's temperature unless another is given."""
    body = sim.circuit(settings, params(vsup, code, search=False)) + PORTS
    lines = [] if temperature is None else [f"option temp={temperature}"]
    lines.append("op")
    for index, vector in enumerate(STAGES, 1):
        lines.append(f'let stage{index} = 1000*abs({vector})')
        lines.append(f'echo "figure: stage{index}_ma $&stage{index}"')
    lines += [f"let chain = 1000*abs({sim.CHAIN_CURRENT})", 'echo "figure: chain_ma $&chain"']
    expect = ["chain_ma"] + [f"stage{i}_ma" for i in range(1, len(STAGES) + 1)]
    values = sim.run(settings, name, body, "\n".join(lines), expect)
    return values["chain_ma"], [values[f"stage{i}_ma"] for i in range(1, len(STAGES) + 1)]


def search(settings):
    """The search at 27 C and 1.8 V, as the tester trims; the code from the trim_code pins."""
    body = sim.circuit(settings, params(1.8, 0, search=True)) + PORTS
    # The search runs at ngspice's default reltol, which halves its time on the extracted blocks: its result is a
    # code, and the decks that measure the trimmed part keep the configuration's 1e-4.
    control = """save v(done) v(q4) v(q3) v(q2) v(q1) v(q0) v(vbond)
option temp=27 reltol=1e-3
tran 5n 6.2u
let last = length(time) - 1
let supply = v(vbond)[last]
meas tran done_at when v(done)=0.9 rise=1
let search_us = (done_at - 500n)*1e6
echo "figure: search_us $&search_us"
let done = v(done)[last]
let q4 = v(q4)[last]
let q3 = v(q3)[last]
let q2 = v(q2)[last]
let q1 = v(q1)[last]
let q0 = v(q0)[last]
echo "figure: supply $&supply"
echo "figure: done $&done"
echo "figure: q4 $&q4"
echo "figure: q3 $&q3"
echo "figure: q2 $&q2"
echo "figure: q1 $&q1"
echo "figure: q0 $&q0"
"""
    values = sim.run(settings, "search", body, control, ["supply", "done", "q4", "q3", "q2", "q1", "q0", "search_us"])
    if values["done"] < values["supply"] / 2:
        raise sim.BenchError("done is low at the end of the search")
    return sim.code_from_levels([values[f"q{bit}"] for bit in (4, 3, 2, 1, 0)], values["supply"]), values["search_us"]


def s_parameters(settings, vsup, code):
    body = sim.circuit(settings, params(vsup, code, search=False)) + PORTS
    control = """sp lin 11 2.4g 2.5g
let Rbase = 50
wrs2p band.s2p
echo "figure: written 1"
"""
    sim.run(settings, "band", body, control, ["written"])
    network = sim.band(sim.read_touchstone(f"{settings['SIGNOFF_DIR']}/band.s2p"), 2.4e9, 2.5e9)
    center = abs(network.f - 2.45e9).argmin()
    return (float(network.s_db[center, 1, 0]), float(network.s_db[:, 0, 0].max()),
            float(network.s_db[:, 1, 1].max()))


def body():
    settings = sim.environment()
    vdd = float(settings["SIGNOFF_VDD"])

    sim.log("untrimmed current at code 16")
    untrimmed, _ = stage_currents(settings, "untrimmed", vdd, 16)

    sim.log("search at 27 C and 1.8 V")
    code, search_us = search(settings)
    sim.log(f"search found code {code}")

    sim.log(f"code {code} at {vdd} V and {settings['SIGNOFF_TEMP']} C")
    current, stages = stage_currents(settings, "trimmed", vdd, code)
    s21, s11, s22 = s_parameters(settings, vdd, code)

    sim.log("drift of the trimmed current with supply and with temperature alone")
    reference, _ = stage_currents(settings, "reference", 1.8, code, temperature=27)
    supply_only, _ = stage_currents(settings, "supply", vdd, code, temperature=27)
    temperature_only, _ = stage_currents(settings, "temperature", 1.8, code)

    figures = {"trim_code": code, "search_us": search_us, "untrimmed_ma": untrimmed,
               "untrimmed_error_pct": 100 * (untrimmed - NOMINAL_MA) / NOMINAL_MA,
               "current_ma": current, "s21_db": s21, "s11_db": s11, "s22_db": s22,
               "supply_drift_pct": 100 * (supply_only - reference) / reference,
               "temp_drift_pct": 100 * (temperature_only - reference) / reference}
    for index, value in enumerate(stages, 1):
        figures[f"stage{index}_ma"] = value
    return figures


if __name__ == "__main__":
    sim.main(body)
