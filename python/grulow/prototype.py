import math
from dataclasses import dataclass

import numpy as np


class PrototypeError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    """Poles of the fourth-order prototype relative to its -3 dB frequency.

    The first real pole is the input stage's (Rf against Cf), the second the passive section's, which the biquad
    loads. The pair is the biquad's.
    """
    real: tuple
    pair_frequency: float
    pair_q: float

    def normalised(self):
        """Poles in units of the -3 dB frequency, in rad/s per rad/s."""
        return np.array([-self.real[0], -self.real[1], *pair_poles(self.pair_frequency, self.pair_q)])

    def poles(self):
        """Poles in rad/s of the prototype whose -3 dB frequency is exactly 1 Hz."""
        normalised = self.normalised()
        return normalised / corner_omega(normalised) * 2 * math.pi

    def rescaled(self):
        """The same shape with its -3 dB frequency moved to exactly one."""
        scale = corner_omega(self.normalised())
        return Placement(real=(self.real[0] / scale, self.real[1] / scale),
                         pair_frequency=self.pair_frequency / scale, pair_q=self.pair_q)


# the 2.5 MHz range: the model's poles of the adopted placement at tt_3v3_27c, from its search
TABLE = Placement(real=(1.183, 1.263), pair_frequency=0.981, pair_q=1.19)
# the 10 MHz range: the model's poles at tt_3v3_27c with the banks open, from the model bench
TABLE_10M = Placement(real=(1.100, 1.291), pair_frequency=0.954, pair_q=1.26)
TABLES = {"2m5": TABLE, "10m": TABLE_10M}


def pair_poles(frequency, quality):
    if not quality > 0.5:
        raise PrototypeError(f"a pair needs a Q above 0.5, not {quality:g}")
    real = -frequency / (2 * quality)
    imaginary = frequency * math.sqrt(1 - 1 / (4 * quality**2))
    return [complex(real, imaginary), complex(real, -imaginary)]


def gain(poles, omega):
    s = 1j * np.asarray(omega, dtype=float)
    response = np.ones_like(s)
    for pole in poles:
        response = response * (-pole) / (s - pole)
    return response


def corner_omega(poles):
    # Take the first downward crossing of -3 dB, because the pair peaks in the passband.
    grid = np.linspace(1e-3, 5.0, 50001) * np.max(np.abs(poles))
    below = np.abs(gain(poles, grid)) ** 2 < 0.5
    if not below.any():
        raise PrototypeError("prototype has no -3 dB point")
    index = int(np.argmax(below))
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(gain(poles, middle)[()]) ** 2 < 0.5:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)
