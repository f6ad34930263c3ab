# Touchstone input
from pathlib import Path

import numpy as np


class TouchstoneError(ValueError):
    pass


def read(path):
    """A two-port from a Touchstone file, as (frequencies in Hz, S matrices, reference impedance)."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"Touchstone file {path} is missing")
    if path.stat().st_size == 0:
        raise TouchstoneError(f"Touchstone file {path} is empty")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"Touchstone file {path} is garbled: {error}") from error
    if network.nports != 2:
        raise TouchstoneError(f"Touchstone file {path} holds {network.nports} ports, not 2")
    if len(network.f) == 0:
        raise TouchstoneError(f"Touchstone file {path} holds no frequency points")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"Touchstone file {path} holds values that are not numbers")
    z0 = np.unique(np.round(network.z0.real, 9))
    if len(z0) != 1:
        raise TouchstoneError(f"Touchstone file {path} has unequal port impedances {z0}")
    return network.f, network.s, float(z0[0])


def admittance(s, z0):
    """Y matrices of S matrices with one real reference impedance."""
    s = np.asarray(s, dtype=complex)
    identity = np.eye(2)
    return np.linalg.solve(z0 * (identity + s), identity - s)
