"""Loop gain from a double injection"""

import numpy as np


def middlebrook(tv, ti):
    """Return ratio from the voltage and current injections' ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossing_margins(loop_gain):
    """(index, phase margin in degrees) at each unity-gain crossing; empty if none."""
    level = np.log(np.abs(loop_gain))
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    found = []
    for k in crossings:
        fraction = level[k] / (level[k] - level[k + 1])
        # interpolate on the unit circle, then read the phase distance from -180 degrees
        point = loop_gain[k] * (loop_gain[k + 1] / loop_gain[k]) ** fraction
        found.append((int(k), 180.0 - abs(np.degrees(np.angle(point)))))
    return found
