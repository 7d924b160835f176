"""Spread of a figure over seeded parts, and the yield that a normal fit implies against a limit."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Spread:
    parts: int
    mean: float
    sigma: float
    worst: float
    over_limit: int
    sigmas_to_limit: float
    implied_yield: float


def spread(values, limit):
    """Mean, sample sigma and worst of values, the parts above limit, and the normal fit's yield below it."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("a spread needs at least two parts")
    if not np.all(np.isfinite(values)):
        raise ValueError("a part's figure is not a finite number")

    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    if sigma <= 0:
        raise ValueError("every part gave the same figure, so no spread can be fitted")
    distance = (limit - mean) / sigma
    return Spread(
        parts=len(values),
        mean=mean,
        sigma=sigma,
        worst=float(values.max()),
        over_limit=int(np.sum(values > limit)),
        sigmas_to_limit=float(distance),
        implied_yield=0.5 * (1 + math.erf(distance / math.sqrt(2))),
    )
