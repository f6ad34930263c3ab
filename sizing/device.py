# Unilateral transistor model
from dataclasses import dataclass

import numpy as np

from .touchstone import admittance


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Unilateral:
    """Series input R and C, parallel output R and C, and gm, with the gate-drain capacitance kept apart."""
    frequency: float
    rin: float
    cin: float
    rout: float
    cout: float
    gm: float
    cgd: float

    def admittance(self, frequency):
        """Two-port Y of the model at a frequency: the unilateral core and the gate-drain branch."""
        omega = 2 * np.pi * frequency
        input_ = 1 / (self.rin + 1 / (1j * omega * self.cin))
        output = 1 / self.rout + 1j * omega * self.cout
        forward = self.gm * (1 / (1j * omega * self.cin)) / (self.rin + 1 / (1j * omega * self.cin))
        bridge = 1j * omega * self.cgd
        return np.array([[input_ + bridge, -bridge], [forward - bridge, output + bridge]])

    def scaled(self, factor):
        """The same device with its width scaled."""
        return Unilateral(self.frequency, self.rin / factor, self.cin * factor, self.rout / factor,
                          self.cout * factor, self.gm * factor, self.cgd * factor)

    def max_gain(self):
        """Maximum achievable power gain with lossless conjugate matching (unilateral, the feedback branch left out)."""
        omega = 2 * np.pi * self.frequency
        return self.gm ** 2 * self.rout / (4 * omega ** 2 * self.cin ** 2 * self.rin)


def fit(frequencies, s, z0, frequency):
    """Fit the unilateral model to a transistor's two-port (gate at port 1, drain at port 2) at one frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    index = int(np.argmin(abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 0.01 * frequency:
        raise FitError(f"no data within 1% of {frequency / 1e9:g} GHz")
    y = admittance(np.asarray(s)[index], z0)
    omega = 2 * np.pi * frequencies[index]

    # Check the orientation: a common-source device passes far more forward than back
    if abs(y[1, 0]) < 3 * abs(y[0, 1]):
        raise FitError(f"|Y21| = {abs(y[1, 0]):.3g} S is not well above |Y12| = {abs(y[0, 1]):.3g} S: "
                       "the ports look swapped or the device is off")

    # Split off the gate-drain branch, then read the core
    bridge = -y[0, 1]
    cgd = bridge.imag / omega
    input_ = y[0, 0] - bridge
    output = y[1, 1] - bridge
    forward = y[1, 0] + bridge
    zin = 1 / input_
    rin, cin = zin.real, -1 / (omega * zin.imag)
    if zin.imag >= 0 or rin <= 0:
        raise FitError(f"input impedance {zin:.4g} ohm is not a series R and C")
    if output.real <= 0 or output.imag <= 0:
        raise FitError(f"output admittance {output:.4g} S is not a parallel R and C")
    if forward.real <= 0:
        raise FitError(f"forward admittance {forward:.4g} S does not invert: the ports look swapped")
    vgs_share = (1 / (1j * omega * cin)) / (rin + 1 / (1j * omega * cin))
    gm = abs(forward / vgs_share)
    return Unilateral(frequencies[index], rin, cin, 1 / output.real, output.imag / omega, gm, cgd)
