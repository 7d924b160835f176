import dataclasses
import math

import numpy as np
import pytest

from pirel.figures import CODES, BlockFigures, Capacitors

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
UNIT = 100e-15
VRL = 0.14
VRH = 0.26

# white follower noise with a first-order roll-off, close to two 80 nA followers
FOLLOWER_PSD = 1e-14
FOLLOWER_CORNER = 1e6


def ideal_dvbe(temp_c):
    return BOLTZMANN_OVER_CHARGE * (np.asarray(temp_c) + 273.15) * math.log(24)


def capacitors(c_in=(1, 1), c_bg=(4, 4), c_ext=(4, 4), c_int=(8, 8)):
    """Integrator capacitors in units, each as (P side, N side)."""
    pairs = (c_in, c_bg, c_ext, c_int)
    return Capacitors(*(tuple(UNIT * side for side in pair) for pair in pairs))


def ideal_figures(**changes):
    """Unity followers, an ideal DAC, ΔVBE of exactly (kT/q)·ln 24, caps 1:4:4:8, A0 = 1e6 and no OTA offset."""
    temps = np.sort(np.append(np.arange(0.0, 51.0, 5.0), 27.0))
    nernst_grid = np.linspace(-0.06, 0.46, 53)
    refg_grid = np.linspace(0.14, 0.26, 25)
    noise_freq = np.logspace(0, 8, 81)
    psd = FOLLOWER_PSD / (1 + (noise_freq / FOLLOWER_CORNER) ** 2)

    figures = BlockFigures(
        corner="tt",
        process="tt",
        vdd=1.2,
        seed=None,
        temps_c=temps,
        vrl=VRL,
        vrh=VRH,
        caps=capacitors(),
        dvbe_chop_low=ideal_dvbe(temps),
        dvbe_chop_high=ideal_dvbe(temps),
        ota_gain=np.full(temps.size, 1e6),
        ota_offset_chop_low=np.zeros(temps.size),
        ota_offset_chop_high=np.zeros(temps.size),
        nernst_grid=nernst_grid,
        fe_p=np.tile(nernst_grid, (temps.size, 1)),
        refg_grid=refg_grid,
        fe_n=np.tile(refg_grid, (temps.size, 1)),
        dac_refg=np.tile(VRL + np.arange(CODES) * (VRH - VRL) / CODES, (temps.size, 1)),
        noise_freq=noise_freq,
        noise_psd=np.tile(psd, (temps.size, 1)),
    )
    return dataclasses.replace(figures, **changes)


@pytest.fixture
def figures():
    return ideal_figures()
