# Nodal small-signal network
import numpy as np


class Network:
    """Admittances between named nodes, with ground implied, solved for a two-port between two nodes."""

    def __init__(self, nodes):
        self.index = {name: number for number, name in enumerate(nodes)}
        self.y = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def shunt(self, node, admittance):
        number = self.index[node]
        self.y[number, number] += admittance

    def series(self, first, second, admittance):
        a, b = self.index[first], self.index[second]
        self.y[a, a] += admittance
        self.y[b, b] += admittance
        self.y[a, b] -= admittance
        self.y[b, a] -= admittance

    def device(self, gate, drain, y):
        """A two-port with its common terminal at ground."""
        a, b = self.index[gate], self.index[drain]
        self.y[a, a] += y[0, 0]
        self.y[a, b] += y[0, 1]
        self.y[b, a] += y[1, 0]
        self.y[b, b] += y[1, 1]

    def s_parameters(self, first, second, z0=50.0):
        """S matrix of the two-port between two nodes, each port with a z0 source or load."""
        y = self.y.copy()
        a, b = self.index[first], self.index[second]
        y[a, a] += 1 / z0
        y[b, b] += 1 / z0
        z = np.linalg.inv(y)
        return np.array([[2 * z[a, a] / z0 - 1, 2 * z[a, b] / z0],
                         [2 * z[b, a] / z0, 2 * z[b, b] / z0 - 1]])


def rollett(s):
    """Rollett K and |delta| of a two-port."""
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    k = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[0, 1] * s[1, 0]))
    return k, abs(delta)


def db(value):
    return 20 * np.log10(abs(value))
