"""Conversion counts and ratios of the incremental converter."""

import math


def _check_cycles(cycles):
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles <= 0:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    return int(cycles)


def _check_ones(ones, cycles):
    cycles = _check_cycles(cycles)
    if isinstance(ones, bool) or int(ones) != ones or not 0 <= ones <= cycles:
        raise ValueError(f"ones must be an integer in 0..{cycles}, got {ones!r}")
    return int(ones), cycles


def _check_voltage(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def ph_ratio(ones, cycles):
    ones, cycles = _check_ones(ones, cycles)
    return (2 * ones - cycles) / cycles


def temperature_ratio(ones, cycles):
    ones, cycles = _check_ones(ones, cycles)
    return ones / cycles


def count_ones(bits):
    total = 0
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"a bitstream holds only 0 and 1, got {bit!r}")
        total += int(bit)
    return total


def incremental_count(v_in, v_ref, cycles):
    """Ones count of an ideal first-order incremental conversion in pH mode.

    The comparator reads the integrator state held since the last phi2 and
    gives 1 only for a state strictly above zero, so the first decision after
    reset is 0.
    """
    v_in = _check_voltage("v_in", v_in)
    v_ref = _check_voltage("v_ref", v_ref)
    if v_ref <= 0:
        raise ValueError(f"v_ref must be positive, got {v_ref!r}")
    cycles = _check_cycles(cycles)

    state = 0.0
    ones = 0
    for _ in range(cycles):
        bit = 1 if state > 0 else 0
        ones += bit
        state += (v_in - (2 * bit - 1) * v_ref) / 8
    return ones


def ideal_ph_count(v_in, dvbe, cycles):
    v_in = _check_voltage("v_in", v_in)
    dvbe = _check_voltage("dvbe", dvbe)
    if dvbe <= 0:
        raise ValueError(f"dvbe must be positive, got {dvbe!r}")
    cycles = _check_cycles(cycles)
    return cycles * (1 + v_in / (4 * dvbe)) / 2


def ideal_temperature_count(dvbe, vext, cycles):
    dvbe = _check_voltage("dvbe", dvbe)
    vext = _check_voltage("vext", vext)
    if vext <= 0:
        raise ValueError(f"vext must be positive, got {vext!r}")
    cycles = _check_cycles(cycles)
    return cycles * dvbe / vext
