# Nodal small-signal network
import numpy as np


def indefinite(two_port):
    """A common-source two-port's indefinite admittance matrix over gate, drain and source, whose rows and columns
    each sum to zero."""
    full = np.zeros(two_port.shape[:-2] + (3, 3), dtype=complex)
    full[..., :2, :2] = two_port
    full[..., :2, 2] = -two_port.sum(axis=-1)
    full[..., 2, :2] = -two_port.sum(axis=-2)
    full[..., 2, 2] = two_port.sum(axis=(-2, -1))
    return full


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

    def device(self, gate, drain, y, common=None):
        """A two-port whose common terminal is a node, or ground when none is named."""
        nodes = [self.index[gate], self.index[drain]]
        full = indefinite(np.asarray(y))
        if common is not None:
            nodes.append(self.index[common])
        for row, a in enumerate(nodes):
            for column, b in enumerate(nodes):
                self.y[a, b] += full[row, column]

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
    """Rollett K and |delta| of a two-port, or of a stack of them whose last two axes are the ports."""
    delta = s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]
    k = (1 - abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[..., 0, 1] * s[..., 1, 0]))
    return k, abs(delta)


def db(value):
    return 20 * np.log10(abs(value))
