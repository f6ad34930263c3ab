# Fitted devices over finger count
import numpy as np

from . import device, touchstone


class Models:
    """Unilateral fits at the centre frequency and the measured wide-band data, per point and finger count."""

    def __init__(self, sweep, frequency):
        self.sweep = sweep
        self.frequency = frequency
        self.fits = {}
        for (point, fingers), (frequencies, s, z0) in sweep.band.items():
            try:
                self.fits[point, fingers] = device.fit(frequencies, s, z0, frequency)
            except device.FitError as error:
                raise device.FitError(f"{point.name}, {fingers} fingers: {error}") from error
        self.counts = np.array(sorted(sweep.fingers))

    def _neighbours(self, fingers):
        counts = self.counts
        if fingers <= counts[0]:
            return counts[0], counts[0], 0.0
        if fingers >= counts[-1]:
            return counts[-1], counts[-1], 0.0
        upper = int(np.searchsorted(counts, fingers))
        low, high = counts[upper - 1], counts[upper]
        return low, high, (fingers - low) / (high - low)

    def _blend(self, fingers, per_count):
        low, high, share = self._neighbours(fingers)
        return fingers * ((1 - share) * per_count(low) / low + share * per_count(high) / high)

    def admittance(self, point, fingers, frequency):
        return self._blend(fingers, lambda n: self.fits[point, n].admittance(frequency))

    def measured(self, point, fingers, frequency):
        def at(n):
            frequencies, s, z0 = self.sweep.wide[point, n]
            index = int(np.argmin(abs(frequencies - frequency)))
            return touchstone.admittance(s[index], z0)
        return self._blend(fingers, at)

    def unit(self, point, fingers):
        """The fit at a swept finger count."""
        return self.fits[point, fingers]
