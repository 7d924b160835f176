"""Static linearity of the trim DAC."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Linearity:
    lsb: float
    dnl_max: float
    dnl_min: float
    min_step: float
    dnl: np.ndarray


def linearity(levels):
    """DNL against the end-point LSB of a staircase ordered by code."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1:
        raise ValueError(f"levels must be 1-D, got shape {levels.shape}")
    if levels.size < 3:
        raise ValueError(f"need at least 3 levels, got {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels contain a non-finite value")

    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb == 0:
        raise ValueError("end points are equal, so the LSB is zero")

    steps = np.diff(levels) / lsb
    dnl = steps - 1
    return Linearity(
        lsb=float(lsb),
        dnl_max=float(dnl.max()),
        dnl_min=float(dnl.min()),
        min_step=float(steps.min()),
        dnl=dnl,
    )
