"""Comparator decisions against the clock edges that open their windows."""

import numpy as np

from pirel.logs import SimulationError

# BS may move from the falling clock edge, where the strobe opens, until late phi2 has closed the
# input-side plates
WINDOW = 1e-6


def crossings(time, signal, threshold, direction=0):
    """Times at which a sampled waveform crosses a threshold, interpolated between points.

    direction is +1 for rising crossings, −1 for falling ones and 0 for both.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise SimulationError("a waveform needs matching time and value vectors of two points or more")
    if np.any(np.diff(time) < 0):
        raise SimulationError("a waveform's time must not run backwards")

    above = signal > threshold
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {1: rising, -1: falling, 0: rising | falling}[direction]
    index = np.flatnonzero(chosen)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, threshold):
    return crossings(time, signal, threshold, -1)


def decision_flips(time, bs, openings, threshold, start, window=WINDOW):
    """BS changes after start that lie outside every window from an opening edge to window after it."""
    openings = np.sort(np.asarray(openings, dtype=float))
    changes = crossings(time, bs, threshold)
    changes = changes[changes >= start]

    # the last opening at or before each change
    index = np.searchsorted(openings, changes, side="right") - 1
    inside = (index >= 0) & (changes - openings[np.maximum(index, 0)] <= window)
    return int(np.count_nonzero(~inside))
