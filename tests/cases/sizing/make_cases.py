# Known two-ports for the sizing tests
import numpy as np

FREQUENCIES = (2.4e9, 2.45e9, 2.5e9)
Z0 = 50.0

# transconductor values
RIN, CIN, ROUT, COUT, GM, CGD = 5.0, 100e-15, 1000.0, 30e-15, 20e-3, 10e-15


def s_of_y(y):
    identity = np.eye(2)
    return (identity - Z0 * y) @ np.linalg.inv(identity + Z0 * y)


def series_resistor(frequency, resistance=100.0):
    return np.array([[1, -1], [-1, 1]]) / resistance


def shunt_capacitor_s(frequency, capacitance=1e-12):
    admittance = 2j * np.pi * frequency * capacitance * Z0
    through, reflected = 2 / (2 + admittance), -admittance / (2 + admittance)
    return np.array([[reflected, through], [through, reflected]])


def transconductor(frequency, gm=GM):
    omega = 2 * np.pi * frequency
    share = (1 / (1j * omega * CIN)) / (RIN + 1 / (1j * omega * CIN))
    bridge = 1j * omega * CGD
    return np.array([[1 / (RIN + 1 / (1j * omega * CIN)) + bridge, -bridge],
                     [gm * share - bridge, 1 / ROUT + 1j * omega * COUT + bridge]])


def write(name, network, swapped=False, direct=False):
    lines = ["! known two-port for the sizing tests", "# Hz S RI R 50"]
    for frequency in FREQUENCIES:
        s = network(frequency) if direct else s_of_y(network(frequency))
        if swapped:
            s = s[::-1, ::-1]
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{frequency:.6e} " + " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in values))
    open(name, "w").write("\n".join(lines) + "\n")


write("series_resistor.s2p", series_resistor)
write("series_resistor_swapped.s2p", series_resistor, swapped=True)
write("shunt_capacitor.s2p", shunt_capacitor_s, direct=True)
write("shunt_capacitor_swapped.s2p", shunt_capacitor_s, swapped=True, direct=True)
write("transconductor.s2p", transconductor)
write("transconductor_swapped.s2p", transconductor, swapped=True)
write("transconductor_double_gm.s2p", lambda frequency: transconductor(frequency, 2 * GM))
