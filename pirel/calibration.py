"""Production trim and calibration, run on conversions of baths as a tester would."""

from dataclasses import dataclass

import numpy as np

from pirel.model import KELVIN, PERIOD
from pirel.ratio import ph_ratio, temperature_ratio
from pirel.trim import search_code

T1 = 5.0
T2 = 45.0
INSERTION_CYCLES = 4096

# readings in use and the sweep that judges them
# A pH reading takes its T from a 128-cycle temperature conversion. An error in mu_T scales the sensor
# voltage 4 mu' mu_T Vext and the absolute temperature alike, so it cancels in pH except through the small
# Vos term, and the longer conversions only cost energy. The temperature output keeps 4096 cycles.
PH_CYCLES = 1024
TEMPERATURE_CYCLES = 4096
PH_TEMPERATURE_CYCLES = 128
PH_TEMPERATURE_CHOICES = (128, 1024, 4096)


def reading_cycles(wake):
    """Clock cycles of a pH reading from PD falling to the temperature conversion's DONE.

    START is taken wake cycles after PD falls. The pH conversion and the back-to-back temperature
    conversion each take a reset cycle and N counted cycles, the pH one a done cycle more.
    """
    if isinstance(wake, bool) or int(wake) != wake or wake < 0:
        raise ValueError(f"wake must be a whole number of cycles, got {wake!r}")
    return int(wake) + (PH_CYCLES + 2) + (PH_TEMPERATURE_CYCLES + 1)


def reading_energy_nj(supply_ua, vdd, wake):
    """VDD energy of a pH reading at a mean supply current, in nJ."""
    if not (supply_ua > 0 and vdd > 0):
        raise ValueError("the supply current and voltage must be positive")
    return supply_ua * 1e-6 * vdd * reading_cycles(wake) * PERIOD * 1e9
SWEEP_PH = np.linspace(4, 10, 13)
SWEEP_TEMPS_C = np.linspace(0, 50, 11)


class MissingInsertion(ValueError):
    """An insertion that the procedure needs gave no reading."""


@dataclass(frozen=True)
class Bath:
    ph: float
    temp_c: float

    def __str__(self):
        return f"pH {self.ph:g} at {self.temp_c:g} °C"


TRIM_BATH = Bath(7.0, T1)
INSERTIONS = (Bath(7.0, T1), Bath(7.0, T2), Bath(4.0, T2))


@dataclass(frozen=True)
class Insertion:
    """One bath's 4096-cycle pH and temperature conversions at the trimmed code."""

    ph_ones: int
    temp_ones: int
    cycles: int

    @property
    def mu_prime(self):
        return ph_ratio(self.ph_ones, self.cycles)

    @property
    def mu_t(self):
        return temperature_ratio(self.temp_ones, self.cycles)


@dataclass(frozen=True)
class TrimRecord:
    """What the tester stores: the code, T = a·μ_T + b (°C), and the sensor's A, pH0 and Vos.

    A (V/pH/K) and Vos (V) are the sensor as the converter input sees it, through the followers
    and after the trim. Vext is the reference difference that the part was calibrated with.
    """

    code: int
    a: float
    b: float
    A: float
    ph0: float
    vos: float
    vext: float

    def temperature_c(self, mu_t):
        return self.a * np.asarray(mu_t) + self.b

    def ph(self, mu_prime, mu_t):
        kelvin = self.temperature_c(mu_t) + KELVIN
        delta_v = 4 * np.asarray(mu_prime) * np.asarray(mu_t) * self.vext
        return self.ph0 + (delta_v - self.vos) / (self.A * kelvin)


class ModelTester:
    """Conversions of a bath on the model, which is all that the procedure sees of a part.

    A tester returns None for a conversion that it could not make.
    """

    def __init__(self, model):
        self._model = model

    def ph_count(self, bath, code, cycles):
        return int(self._model.ph_conversion(bath.ph, bath.temp_c, code, cycles).ones)

    def temperature_count(self, bath, code, cycles):
        return int(self._model.temperature_conversion(bath.temp_c, cycles).ones)


def _count(value, cycles, what):
    if value is None:
        return None
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= cycles:
        raise ValueError(f"{what} returned {value!r} for {cycles} cycles")
    return int(value)


def trim(tester):
    """DAC code at pH 7 and T1, by the sign of pH conversions."""

    def convert(code, cycles):
        ones = tester.ph_count(TRIM_BATH, code, cycles)
        if ones is None:
            raise MissingInsertion(f"the trim bath ({TRIM_BATH}) gave no conversion")
        return ones

    return search_code(convert)


def insert(tester, code):
    """The insertions that gave both conversions, by bath."""
    insertions = {}
    for bath in INSERTIONS:
        ph_ones = tester.ph_count(bath, code, INSERTION_CYCLES)
        temp_ones = tester.temperature_count(bath, code, INSERTION_CYCLES)
        ph_ones = _count(ph_ones, INSERTION_CYCLES, f"pH conversion of {bath}")
        temp_ones = _count(temp_ones, INSERTION_CYCLES, f"temperature conversion of {bath}")
        if ph_ones is not None and temp_ones is not None:
            insertions[bath] = Insertion(ph_ones, temp_ones, INSERTION_CYCLES)
    return insertions


def solve(code, insertions, vext):
    """Record from the three insertions.

    The temperature line is a least-squares fit through the bath temperatures, so the two
    readings at T2 count as one point of double weight. Then each insertion gives
    ΔV_i = 4·μ'_i·μ_T,i·Vext = A·T_i·pH_i − (A·pH0)·T_i + Vos, with T_i the calibrated reading in
    kelvin, and the three are solved for A, A·pH0 and Vos.
    """
    missing = [str(bath) for bath in INSERTIONS if bath not in insertions]
    if missing:
        raise MissingInsertion(
            f"no reading of the insertion {' or '.join(missing)}, so A, pH0 and Vos cannot be solved"
        )
    readings = [insertions[bath] for bath in INSERTIONS]
    ph = np.array([bath.ph for bath in INSERTIONS])
    bath_temps = np.array([bath.temp_c for bath in INSERTIONS])
    mu_prime = np.array([reading.mu_prime for reading in readings])
    mu_t = np.array([reading.mu_t for reading in readings])

    # temperature line
    if np.ptp(mu_t) == 0:
        raise ValueError("the temperature conversions at T1 and T2 read the same")
    a, b = np.polyfit(mu_t, bath_temps, 1)

    # sensor terms
    kelvin = a * mu_t + b + KELVIN
    delta_v = 4 * mu_prime * mu_t * vext
    system = np.column_stack([kelvin * ph, -kelvin, np.ones(3)])
    slope, slope_ph0, vos = np.linalg.solve(system, delta_v)
    return TrimRecord(
        code=int(code),
        a=float(a),
        b=float(b),
        A=float(slope),
        ph0=float(slope_ph0 / slope),
        vos=float(vos),
        vext=float(vext),
    )


def calibrate(tester, vext):
    code = trim(tester)
    return solve(code, insert(tester, code), vext)


@dataclass
class Sweep:
    """A part over pH 4 to 10 and 0 to 50 °C after the procedure, with its worst figures.

    Errors are reading minus bath, and each worst figure is the signed value of largest
    magnitude. The grids have pH along the first axis and temperature along the second, and
    offset_share follows temperature alone.
    """

    record: TrimRecord
    temp_err_c: float
    ph_err: float
    ph_err_by_temperature_cycles: dict
    ph_noise_rms: float
    fs_max: float
    offset_share_max: float
    ph: np.ndarray
    temps_c: np.ndarray
    temp_error: np.ndarray
    ph_error: np.ndarray
    ph_noise: np.ndarray
    full_scale: np.ndarray
    offset_share: np.ndarray


def _worst(errors):
    flat = np.ravel(errors)
    return float(flat[np.argmax(np.abs(flat))])


def sweep(model, ph=SWEEP_PH, temps_c=SWEEP_TEMPS_C):
    """The procedure on the model's own conversions, then readings over the sweep."""
    record = calibrate(ModelTester(model), model.vext)

    ph = np.asarray(ph, dtype=float)
    temps_c = np.asarray(temps_c, dtype=float)
    ph_grid, temp_grid = np.meshgrid(ph, temps_c, indexing="ij")

    ph_ones = model.ph_conversion(ph_grid, temp_grid, record.code, PH_CYCLES).ones
    mu_prime = (2 * ph_ones - PH_CYCLES) / PH_CYCLES

    mu_t = {}
    for cycles in {TEMPERATURE_CYCLES, *PH_TEMPERATURE_CHOICES}:
        mu_t[cycles] = model.temperature_conversion(temps_c, cycles).ones / cycles

    temp_error = record.temperature_c(mu_t[TEMPERATURE_CYCLES]) - temps_c
    ph_errors = {
        cycles: record.ph(mu_prime, mu_t[cycles][None, :]) - ph_grid for cycles in PH_TEMPERATURE_CHOICES
    }
    ph_error = ph_errors[PH_TEMPERATURE_CYCLES]
    _, ph_noise = model.noise(ph_grid, temp_grid, PH_CYCLES)
    full_scale = model.full_scale(ph_grid, temp_grid, record.code)
    offset_share = model.offset_share(temps_c)

    return Sweep(
        record=record,
        temp_err_c=_worst(temp_error),
        ph_err=_worst(ph_error),
        ph_err_by_temperature_cycles={cycles: _worst(errors) for cycles, errors in ph_errors.items()},
        ph_noise_rms=float(ph_noise.max()),
        fs_max=float(full_scale.max()),
        offset_share_max=float(offset_share.max()),
        ph=ph,
        temps_c=temps_c,
        temp_error=temp_error,
        ph_error=ph_error,
        ph_noise=ph_noise,
        full_scale=full_scale,
        offset_share=offset_share,
    )
