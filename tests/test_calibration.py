import numpy as np
import pytest
from conftest import VRH, VRL, capacitors, ideal_dvbe, ideal_figures

from pirel.calibration import (
    INSERTION_CYCLES,
    INSERTIONS,
    T1,
    T2,
    Bath,
    MissingInsertion,
    ModelTester,
    calibrate,
    insert,
    solve,
    sweep,
    trim,
)
from pirel.model import KELVIN, Converter, TableRangeError
from pirel.sensor import NOMINAL, SLOPE_KELVIN, VB, draw_part

VEXT = VRH - VRL
SEEDS = [0, 1, 2, 3, 4, 5]

# Quantization of the insertions, as the error budget states it: about one count of each
# 4096-cycle conversion, and ±0.13 K on the calibrated temperature.
COUNT = 1 / INSERTION_CYCLES
TEMPERATURE_QUANTUM = 0.13


def recovery_bound(part):
    """Worst errors of A, pH0 and Vos that one count on every insertion can cause.

    One count moves μ' by 2/N and μ_T by 1/N, so ΔV_i = 4·μ'_i·μ_T,i·Vext moves by at most
    4·Vext·(2·μ_T,i + |μ'_i|)/N. A temperature off by δT moves A·T_i·(pH_i − pH0) by
    A·δT·|pH_i − pH0|. These per-insertion errors are carried through the inverse of the fit.
    """
    slope, ph0, _ = part
    big_a = slope / SLOPE_KELVIN
    ph = np.array([bath.ph for bath in INSERTIONS])
    kelvin = np.array([bath.temp_c for bath in INSERTIONS]) + KELVIN
    mu_t = ideal_dvbe(kelvin - KELVIN) / VEXT
    mu_prime = big_a * kelvin * (ph - ph0) / (4 * VEXT * mu_t)

    error = 4 * VEXT * (2 * mu_t + np.abs(mu_prime)) * COUNT
    error += big_a * TEMPERATURE_QUANTUM * np.abs(ph - ph0)

    inverse = np.linalg.inv(np.column_stack([kelvin * ph, -kelvin, np.ones(3)]))
    a_bound = np.abs(inverse[0]) @ error
    ph0_bound = np.abs((inverse[1] - ph0 * inverse[0]) / big_a) @ error
    vos_bound = np.abs(inverse[2]) @ error
    return a_bound, ph0_bound, vos_bound


def test_bound_is_tight():
    # about 0.3 % of A, 0.07 pH and 4 mV: far inside a factor of 2 or a swapped sign
    a_bound, ph0_bound, vos_bound = recovery_bound(NOMINAL)
    assert a_bound < 0.004 * NOMINAL[0] / SLOPE_KELVIN
    assert ph0_bound < 0.1
    assert vos_bound < 0.005


@pytest.mark.parametrize("seed", SEEDS)
def test_recovers_seeded_part(figures, seed):
    part = draw_part(seed)
    slope, ph0, vos = part
    record = calibrate(ModelTester(Converter(figures, part)), VEXT)
    a_bound, ph0_bound, vos_bound = recovery_bound(part)

    # Unity followers show the converter the sensor's offset less the trimmed reference
    refg = VRL + record.code * VEXT / 256
    assert record.A == pytest.approx(slope / SLOPE_KELVIN, abs=a_bound)
    assert record.ph0 == pytest.approx(ph0, abs=ph0_bound)
    assert record.vos == pytest.approx(vos + VB - refg, abs=vos_bound)


@pytest.mark.parametrize("seed", SEEDS[:3])
def test_temperature_line(figures, seed):
    record = calibrate(ModelTester(Converter(figures, draw_part(seed))), VEXT)

    # T = Vext/((k/q)·ln 24)·μ_T − 273.15 °C, known to one count over the 40 K between baths
    slope = VEXT / (ideal_dvbe(0.0) / KELVIN)
    span = (ideal_dvbe(T2) - ideal_dvbe(T1)) / VEXT
    assert record.a == pytest.approx(slope, rel=2 * COUNT / span)
    assert record.b == pytest.approx(-KELVIN, abs=0.5)


@pytest.mark.parametrize("seed", SEEDS)
def test_trim_nulls_the_input(figures, seed):
    # the kept code reads nearest N/2 at 4096 cycles, so the input is within about half an LSB
    model = Converter(figures, draw_part(seed))
    code = trim(ModelTester(model))
    assert abs(model.input_voltage(7.0, T1, code)) <= 0.6 * VEXT / 256


@pytest.mark.parametrize("seed", [None, 0, 1, 2])
def test_sweep_meets_specification(figures, seed):
    part = NOMINAL if seed is None else draw_part(seed)
    result = sweep(Converter(figures, part))

    assert result.ph_error.shape == (13, 11)
    assert abs(result.ph_err) <= 0.1
    assert abs(result.temp_err_c) <= 1.0
    assert result.ph_err == result.ph_error.flat[np.argmax(np.abs(result.ph_error))]

    # Ideal figures leave only quantization: ±0.012 pH of the reading and ±0.009 pH of the
    # insertions, ±0.11 K of the reading and ±0.13 K of the insertions.
    assert abs(result.ph_err) <= 0.021
    assert abs(result.temp_err_c) <= 0.24

    # pH 4 to 10 uses about ±0.51 of full scale, and the noise is a few thousandths of a pH
    assert 0.45 < result.fs_max < 0.56
    assert 2e-4 < result.ph_noise_rms < 0.002


def test_halving_c_bg_doubles_full_scale(figures):
    halved = ideal_figures(caps=capacitors(c_bg=(2, 2)))
    normal = sweep(Converter(figures, NOMINAL))
    wide = sweep(Converter(halved, NOMINAL))
    assert wide.record.code == normal.record.code
    assert wide.fs_max == pytest.approx(2 * normal.fs_max, rel=1e-6)


@pytest.mark.parametrize("drift", [1, -1])
def test_sweep_takes_largest_offset_share_over_temperature(drift):
    # a chopped Vos of 1 to 3 mV over 0 to 50 °C, rising or falling
    base = ideal_figures()
    vos = 2e-3 + drift * 1e-3 * (base.temps_c - 25) / 25
    changed = ideal_figures(ota_offset_chop_low=-vos, ota_offset_chop_high=vos)
    result = sweep(Converter(changed, NOMINAL))
    end = -1 if drift == 1 else 0
    expected = 5 * 3e-3 / (4 * ideal_dvbe(result.temps_c[end]))
    assert result.offset_share.shape == result.temps_c.shape
    assert result.offset_share_max == pytest.approx(expected, rel=1e-9)

    # the two halves cancel, so the readings keep to quantization
    assert abs(result.ph_err) <= 0.021


# Missing insertions and tables


@pytest.mark.parametrize("bath", INSERTIONS, ids=str)
def test_missing_insertion_stops_solve(figures, bath):
    tester = ModelTester(Converter(figures, NOMINAL))
    insertions = insert(tester, 128)
    del insertions[bath]
    with pytest.raises(MissingInsertion, match=str(bath)):
        solve(128, insertions, VEXT)


class Without(ModelTester):
    """A tester that gets no conversion out of one bath."""

    def __init__(self, model, bath):
        super().__init__(model)
        self.bath = bath

    def ph_count(self, bath, code, cycles):
        return None if bath == self.bath else super().ph_count(bath, code, cycles)

    def temperature_count(self, bath, code, cycles):
        return None if bath == self.bath else super().temperature_count(bath, code, cycles)


def test_missing_bath_stops_procedure(figures):
    tester = Without(Converter(figures, NOMINAL), Bath(4.0, T2))
    with pytest.raises(MissingInsertion, match="pH 4 at 45 °C"):
        calibrate(tester, VEXT)
    assert issubclass(MissingInsertion, ValueError)


def test_missing_trim_bath_stops_procedure(figures):
    tester = Without(Converter(figures, NOMINAL), Bath(7.0, T1))
    with pytest.raises(MissingInsertion, match="pH 7 at 5 °C"):
        calibrate(tester, VEXT)


def test_rejects_garbled_count(figures):
    class Garbled(ModelTester):
        def temperature_count(self, bath, code, cycles):
            return cycles + 3

    with pytest.raises(ValueError, match="temperature conversion"):
        calibrate(Garbled(Converter(figures, NOMINAL)), VEXT)


def test_narrow_follower_table_fails_sweep():
    # a Nernst table to 0.36 V misses pH 10 at 50 °C
    base = ideal_figures()
    grid = np.linspace(-0.06, 0.36, 43)
    narrow = ideal_figures(nernst_grid=grid, fe_p=np.tile(grid, (base.temps_c.size, 1)))
    with pytest.raises(TableRangeError, match="FE_P"):
        sweep(Converter(narrow, NOMINAL))


def test_short_temperature_table_fails_sweep():
    base = ideal_figures()
    keep = (base.temps_c >= 5) & (base.temps_c <= 45)
    short = ideal_figures(
        temps_c=base.temps_c[keep],
        dvbe_chop_low=base.dvbe_chop_low[keep],
        dvbe_chop_high=base.dvbe_chop_high[keep],
        ota_gain=base.ota_gain[keep],
        ota_offset_chop_low=base.ota_offset_chop_low[keep],
        ota_offset_chop_high=base.ota_offset_chop_high[keep],
        fe_p=base.fe_p[keep],
        fe_n=base.fe_n[keep],
        dac_refg=base.dac_refg[keep],
        noise_psd=base.noise_psd[keep],
    )
    with pytest.raises(TableRangeError, match="temperature"):
        sweep(Converter(short, NOMINAL))


def test_reading_cycles_and_energy():
    from pirel.calibration import reading_cycles, reading_energy_nj

    assert reading_cycles(8) == 8 + 1026 + 129
    assert reading_cycles(0) == 1155
    # 1 uA at 1 V over 32768 cycles of 32.768 kHz is 1 uJ
    assert reading_energy_nj(1.0, 1.0, 0) * 32768 / 1155 == pytest.approx(1000.0)
    assert reading_energy_nj(2.0, 1.2, 8) == pytest.approx(2 * reading_energy_nj(1.0, 1.2, 8))


@pytest.mark.parametrize("wake", [-1, 2.5, True])
def test_reading_cycles_refuses_a_bad_wait(wake):
    from pirel.calibration import reading_cycles

    with pytest.raises(ValueError):
        reading_cycles(wake)


@pytest.mark.parametrize("current, vdd", [(0.0, 1.2), (1.2, 0.0), (-1.0, 1.2)])
def test_reading_energy_refuses_no_supply(current, vdd):
    from pirel.calibration import reading_energy_nj

    with pytest.raises(ValueError):
        reading_energy_nj(current, vdd, 8)
