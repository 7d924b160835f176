"""Block figures that the error model takes from ngspice runs at one corner and part."""

from dataclasses import dataclass

import numpy as np

# trim DAC codes
CODES = 256


@dataclass
class Capacitors:
    """Integrator capacitors in farads, each as (P side, N side)."""

    c_in: tuple[float, float]
    c_bg: tuple[float, float]
    c_ext: tuple[float, float]
    c_int: tuple[float, float]


@dataclass
class BlockFigures:
    """Everything the model needs of one part at one process and supply.

    Arrays that follow temperature have temps_c as their first axis. The
    follower tables give each output against its own gate, because the two
    followers share nothing but their bias, and the sensor side is tabulated
    against the Nernst source ahead of the membrane's 100 MOhm, so the gate
    current's drop is in the table.
    """

    corner: str
    process: str
    vdd: float
    seed: int | None
    temps_c: np.ndarray
    vrl: float
    vrh: float
    caps: Capacitors

    # chopped PTAT core, CHOP low and CHOP high (V)
    dvbe_chop_low: np.ndarray
    dvbe_chop_high: np.ndarray

    # lowest DC open-loop gain of the OTA over ±100 mV of differential output (V/V)
    ota_gain: np.ndarray

    # input-referred OTA offset, CHOP low and CHOP high (V), as Vos in v_out = A·(v_inp − v_inn + Vos)
    ota_offset_chop_low: np.ndarray
    ota_offset_chop_high: np.ndarray

    # source followers (V)
    nernst_grid: np.ndarray
    fe_p: np.ndarray
    refg_grid: np.ndarray
    fe_n: np.ndarray

    # REFG at every trim code (V), shape (temps, CODES)
    dac_refg: np.ndarray

    # differential follower output noise (V^2/Hz), shape (temps, frequencies)
    noise_freq: np.ndarray
    noise_psd: np.ndarray

    def check(self):
        temps = np.asarray(self.temps_c, dtype=float)
        if temps.ndim != 1 or temps.size < 2 or np.any(np.diff(temps) <= 0):
            raise ValueError("temps_c must be ascending with at least two entries")
        shapes = {
            "dvbe_chop_low": (temps.size,),
            "dvbe_chop_high": (temps.size,),
            "ota_gain": (temps.size,),
            "ota_offset_chop_low": (temps.size,),
            "ota_offset_chop_high": (temps.size,),
            "fe_p": (temps.size, np.size(self.nernst_grid)),
            "fe_n": (temps.size, np.size(self.refg_grid)),
            "dac_refg": (temps.size, CODES),
            "noise_psd": (temps.size, np.size(self.noise_freq)),
        }
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != shape:
                raise ValueError(f"{name} has shape {value.shape}, expected {shape}")
            if not np.all(np.isfinite(value)):
                raise ValueError(f"{name} holds a value that is not finite")
        for name in ("c_in", "c_bg", "c_ext", "c_int"):
            sides = getattr(self.caps, name)
            if len(sides) != 2 or not all(np.isfinite(side) and side > 0 for side in sides):
                raise ValueError(f"{name} must be two positive capacitances, got {sides!r}")
        if not self.vrh > self.vrl:
            raise ValueError(f"VRH ({self.vrh}) must lie above VRL ({self.vrl})")
        return self
