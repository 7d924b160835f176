"""The bench's EGFET sensor and the draw of a seeded part."""

import numpy as np

# reference-electrode potential and the slope's reference temperature
VB = 0.2
SLOPE_KELVIN = 298.15
NOMINAL = (55e-3, 7.0, 0.0)


def draw_part(seed):
    """Slope at 25 °C within 2 %, pH0 within 0.1 and offset within 40 mV."""
    generator = np.random.default_rng(seed)
    slope = 55e-3 * (1 + generator.uniform(-0.02, 0.02))
    ph0 = 7 + generator.uniform(-0.1, 0.1)
    vos = generator.uniform(-0.04, 0.04)
    return slope, ph0, vos


def nernst(ph, kelvin, part):
    slope, ph0, vos = part
    return VB + slope * kelvin / SLOPE_KELVIN * (ph - ph0) + vos
