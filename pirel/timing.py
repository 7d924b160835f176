"""Comparator decisions around the edges at which the sequencer samples BS."""

import numpy as np

BEFORE = 100e-9
AFTER = 1e-6


def rising_edges(time, signal, threshold):
    """Times at which a sampled waveform rises through a threshold, interpolated between points."""
    above = signal > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def decision_flips(time, bs, edges, threshold, before=BEFORE, after=AFTER):
    """Number of sampling edges around which BS is not constant from edge − before to edge + after."""
    flips = 0
    for edge in edges:
        window = (time > edge - before) & (time < edge + after)
        ends = np.interp([edge - before, edge + after], time, bs)
        levels = np.concatenate([ends, bs[window]]) > threshold
        if levels.any() and not levels.all():
            flips += 1
    return flips
