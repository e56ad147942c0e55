"""Fixed-seed threshold mismatch of the slicers' input devices."""

import numpy as np

SIGMA_V = 0.015
SLICERS = ("pe", "me", "po", "mo")   # +h1 even, -h1 even, +h1 odd, -h1 odd

# The edge slicer's draw comes after the four, so a seed gives the four the same values with it
ALL_SLICERS = SLICERS + ("ed",)


def draw(seed=1, sigma=SIGMA_V, slicers=SLICERS):
    """delvtrand of (inp device, inn device) for each slicer, in volts.

    The draws are taken in the order of `slicers`, inp before inn, from one seeded generator, so
    a seed names the same draw in every bench.
    """
    values = np.random.default_rng(seed).normal(0.0, sigma, 2 * len(slicers))
    return {s: (float(values[2 * i]), float(values[2 * i + 1])) for i, s in enumerate(slicers)}
