import numpy as np
import pytest
from conftest import UNIT, VRH, VRL, capacitors, ideal_dvbe, ideal_figures

from pirel.model import (
    BOLTZMANN,
    PERIOD,
    Converter,
    TableRangeError,
    conversion_count,
    follower_noise_variance,
    sinc_kernel,
)
from pirel.ratio import ideal_ph_count, ideal_temperature_count, incremental_count
from pirel.sensor import NOMINAL

VEXT = VRH - VRL
TEMPS = np.array([0.0, 27.0, 50.0])


# units of C_int and of the banks that switch in each mode
INTEGRATOR_UNITS = 8
PH_UNITS = 5
TEMPERATURE_UNITS = 8


def leakage_hold(gain, units):
    # phi2 puts the active banks' units on the summing node against 8 on C_int
    return (1 + 1 / gain) / (1 + (1 + units / INTEGRATOR_UNITS) / gain)


def offsets(low, high, temps=12):
    return dict(ota_offset_chop_low=np.full(temps, low), ota_offset_chop_high=np.full(temps, high))


# Ideal figures against the closed forms


@pytest.mark.parametrize("cycles", [128, 1024, 4096])
def test_ph_counts_follow_ideal(figures, cycles):
    model = Converter(figures, NOMINAL)
    ph = np.array([4.0, 5.5, 6.9, 7.0, 7.2, 8.6, 10.0])[:, None]
    ones = model.ph_conversion(ph, TEMPS, 128, cycles).ones
    v_in = model.input_voltage(ph, TEMPS, 128)
    assert v_in.min() < -0.1 and v_in.max() > 0.1

    for index in np.ndindex(ones.shape):
        dvbe = float(ideal_dvbe(TEMPS[index[1]]))
        assert abs(ones[index] - ideal_ph_count(v_in[index], dvbe, cycles)) <= 1
        assert abs(ones[index] - incremental_count(v_in[index], 4 * dvbe, cycles)) <= 1


@pytest.mark.parametrize("cycles", [128, 1024, 4096])
def test_temperature_counts_follow_ideal(figures, cycles):
    temps = np.linspace(0, 50, 11)
    ones = Converter(figures, NOMINAL).temperature_conversion(temps, cycles).ones
    for temp_c, count in zip(temps, ones):
        assert abs(count - ideal_temperature_count(float(ideal_dvbe(temp_c)), VEXT, cycles)) <= 1


def test_input_follows_sensor_and_dac(figures):
    # unity followers: V_in = 0.2 V + 55 mV/pH at 25 °C·(pH − 7) − REFG
    model = Converter(figures, NOMINAL)
    assert model.input_voltage(7.0, 25.0, 128) == pytest.approx(0.0, abs=1e-9)
    assert model.input_voltage(4.0, 25.0, 128) == pytest.approx(-0.165, abs=1e-6)
    assert model.input_voltage(7.0, 25.0, 160) == pytest.approx(-32 * VEXT / 256, abs=1e-9)


def test_dac_levels_come_from_table(figures):
    # one code 1 mV high, as INL would put it, at every temperature
    levels = figures.dac_refg.copy()
    levels[:, 130] += 1e-3
    model = Converter(ideal_figures(dac_refg=levels), NOMINAL)
    ideal = Converter(figures, NOMINAL)
    shift = model.input_voltage(7.0, [0.0, 50.0], 130) - ideal.input_voltage(7.0, [0.0, 50.0], 130)
    assert shift == pytest.approx([-1e-3, -1e-3], abs=1e-12)
    assert model.input_voltage(7.0, 27.0, 131) == pytest.approx(-3 * VEXT / 256, abs=1e-12)


def test_first_decision_is_zero(figures):
    bits = Converter(figures, NOMINAL).ph_conversion(10.0, 27.0, 128, 128).bits
    assert not bits[0]
    assert bits[1]


# Chopper halves


def test_chop_halves(figures):
    # CHOP low reads a quarter of Vext and CHOP high three quarters
    changed = ideal_figures(
        dvbe_chop_low=np.full(figures.temps_c.size, 0.25 * VEXT),
        dvbe_chop_high=np.full(figures.temps_c.size, 0.75 * VEXT),
    )
    cycles = 1024
    bits = Converter(changed, NOMINAL).temperature_conversion(27.0, cycles).bits
    half = cycles // 2
    assert abs(bits[:half].sum() - 0.25 * half) <= 1
    assert abs(bits[half:].sum() - 0.75 * half) <= 1


def test_chop_halves_in_ph_mode(figures):
    low, high = 0.06, 0.1
    changed = ideal_figures(
        dvbe_chop_low=np.full(figures.temps_c.size, low),
        dvbe_chop_high=np.full(figures.temps_c.size, high),
    )
    model = Converter(changed, NOMINAL)
    cycles = 4096
    half = cycles // 2
    conversion = model.ph_conversion(9.5, 27.0, 128, cycles)
    v_in = float(model.input_voltage(9.5, 27.0, 128))

    # each half reads V_in against its own 4·ΔVBE, and the state carried across costs a count
    for bits, dvbe in ((conversion.bits[:half], low), (conversion.bits[half:], high)):
        assert abs(bits.sum() - half * (1 + v_in / (4 * dvbe)) / 2) <= 1.5


# Full scale and capacitors


def test_full_scale_follows_c_bg(figures):
    model = Converter(figures, NOMINAL)
    halved = Converter(ideal_figures(caps=capacitors(c_bg=(2, 2))), NOMINAL)
    full = model.full_scale(4.0, 50.0, 128)
    assert full == pytest.approx(0.51, abs=0.01)
    assert halved.full_scale(4.0, 50.0, 128) == pytest.approx(2 * full, rel=1e-9)


def test_ratios_are_side_means(figures):
    # C_in of 90 and 110 fF over 800 fF converts as 100 fF
    changed = ideal_figures(caps=capacitors(c_in=(0.9, 1.1)))
    assert Converter(changed, NOMINAL).ratio_in == pytest.approx(1 / 8)
    ones = Converter(changed, NOMINAL).ph_conversion(10.0, 27.0, 128, 4096).ones
    assert ones == Converter(figures, NOMINAL).ph_conversion(10.0, 27.0, 128, 4096).ones


# Integrator leakage


@pytest.mark.parametrize("ph", [4.6, 9.4])
def test_low_gain_pulls_ph_count_to_mid(ph):
    # The held state averages u = (C_in/C_int)·V_in, and (1 − hold)·u leaks every cycle, so
    # μ' shrinks by the factor hold and the count moves toward N/2 by (1 − hold)·μ'·N/2.
    cycles = 4096
    gain = 50.0
    sharp = Converter(ideal_figures(), NOMINAL)
    leaky = Converter(ideal_figures(ota_gain=np.full(12, gain)), NOMINAL)
    mu_prime = float(sharp.input_voltage(ph, 27.0, 128) / (4 * ideal_dvbe(27.0)))

    shift = leaky.ph_conversion(ph, 27.0, 128, cycles).ones - sharp.ph_conversion(ph, 27.0, 128, cycles).ones
    expected = -(1 - leakage_hold(gain, PH_UNITS)) * mu_prime * cycles / 2
    assert abs(expected) > 8
    assert shift == pytest.approx(expected, abs=1.5)


def test_low_gain_lowers_temperature_count():
    # The held state averages (μ − 1/2)·(C_ext/C_int)·Vext, so μ falls by (1 − hold)·(μ − 1/2).
    cycles = 4096
    gain = 50.0
    sharp = Converter(ideal_figures(), NOMINAL)
    leaky = Converter(ideal_figures(ota_gain=np.full(12, gain)), NOMINAL)
    mu = float(ideal_dvbe(27.0)) / VEXT

    shift = leaky.temperature_conversion(27.0, cycles).ones - sharp.temperature_conversion(27.0, cycles).ones
    expected = -(1 - leakage_hold(gain, TEMPERATURE_UNITS)) * (mu - 0.5) * cycles
    assert expected < -8
    assert shift == pytest.approx(expected, abs=1.5)


def test_leakage_factors(figures):
    # 5 units against 8 in pH mode and 8 against 8 in temperature mode
    model = Converter(ideal_figures(ota_gain=np.full(12, 1000.0)), NOMINAL)
    hold, transfer = model.leakage(27.0, model.active_ph)
    assert transfer == pytest.approx(1 / (1 + 1.625e-3))
    assert hold == pytest.approx(1 - 0.625e-3, rel=1e-5)
    hold, transfer = model.leakage(27.0, model.active_temperature)
    assert transfer == pytest.approx(1 / (1 + 2e-3))
    assert hold == pytest.approx(1 - 1e-3, rel=1e-5)


def test_idle_bank_adds_no_leakage():
    # a C_ext of twice its size leaves the pH conversion alone and leaks more in temperature mode
    cycles = 4096
    gain = np.full(12, 50.0)
    model = Converter(ideal_figures(ota_gain=gain), NOMINAL)
    wide = Converter(ideal_figures(ota_gain=gain, caps=capacitors(c_ext=(8, 8))), NOMINAL)
    assert wide.leakage(27.0, wide.active_ph) == model.leakage(27.0, model.active_ph)
    assert wide.ph_conversion(9.4, 27.0, 128, cycles).ones == model.ph_conversion(9.4, 27.0, 128, cycles).ones
    assert wide.active_temperature == pytest.approx(12 / 8)
    assert wide.leakage(27.0, wide.active_temperature)[0] < model.leakage(27.0, model.active_temperature)[0]


# OTA offset


@pytest.mark.parametrize("vos", [2e-3, -2e-3])
def test_unchopped_offset_shifts_ph_count(vos):
    # (C_in + C_bg)·Vos reads as 5·Vos at the input: 62 counts of 4096 for 2 mV
    cycles = 4096
    sharp = Converter(ideal_figures(), NOMINAL)
    offset = Converter(ideal_figures(**offsets(vos, vos)), NOMINAL)
    shift = offset.ph_conversion(7.0, 27.0, 128, cycles).ones - sharp.ph_conversion(7.0, 27.0, 128, cycles).ones
    expected = PH_UNITS * vos / (4 * ideal_dvbe(27.0)) * cycles / 2
    assert abs(expected) > 60
    assert shift == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("vos", [1e-3, -1e-3])
def test_unchopped_offset_shifts_temperature_count(vos):
    # (C_bg + C_ext)·Vos against C_ext·Vext: 68 counts of 4096 for 1 mV
    cycles = 4096
    sharp = Converter(ideal_figures(), NOMINAL)
    offset = Converter(ideal_figures(**offsets(vos, vos)), NOMINAL)
    shift = offset.temperature_conversion(27.0, cycles).ones - sharp.temperature_conversion(27.0, cycles).ones
    expected = 2 * vos / VEXT * cycles
    assert abs(expected) > 60
    assert shift == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_chopped_offset_moves_each_half_and_cancels(sign):
    # +3 mV in one half and −3 mV in the other: each half moves by 5·Vos/(4·ΔVBE) of its cycles
    cycles = 4096
    half = cycles // 2
    vos = sign * 3e-3
    sharp = Converter(ideal_figures(), NOMINAL).ph_conversion(8.0, 27.0, 128, cycles)
    chopped = Converter(ideal_figures(**offsets(vos, -vos)), NOMINAL).ph_conversion(8.0, 27.0, 128, cycles)
    expected = PH_UNITS * vos / (4 * ideal_dvbe(27.0)) * half / 2
    assert abs(expected) > 45
    assert chopped.bits[:half].sum() - sharp.bits[:half].sum() == pytest.approx(expected, abs=1.5)
    assert chopped.bits[half:].sum() - sharp.bits[half:].sum() == pytest.approx(-expected, abs=1.5)
    assert abs(int(chopped.ones) - int(sharp.ones)) <= 2


def test_offset_share_of_a_known_part():
    # 5·Vos/(4·ΔVBE): 2 mV against 82.2 mV at 27 °C is 0.0304
    model = Converter(ideal_figures(**offsets(2e-3, -1e-3)), NOMINAL)
    assert model.offset_share(27.0) == pytest.approx(5 * 2e-3 / (4 * ideal_dvbe(27.0)), rel=1e-9)
    assert model.offset_share(27.0) == pytest.approx(0.0304, abs=1e-4)
    assert Converter(ideal_figures(), NOMINAL).offset_share(27.0) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_offset_share_takes_each_half_on_its_own_dvbe(order):
    # the half with the smaller Vos has the smaller ΔVBE and the larger share, in either order
    dvbe = (0.06, 0.1)[::order]
    vos = (2e-3, 3e-3)[::order]
    changed = ideal_figures(
        dvbe_chop_low=np.full(12, dvbe[0]),
        dvbe_chop_high=np.full(12, dvbe[1]),
        **offsets(*vos),
    )
    share = Converter(changed, NOMINAL).offset_share(np.array([10.0, 40.0]))
    assert share == pytest.approx([5 * 2e-3 / (4 * 0.06)] * 2, rel=1e-9)


def test_offset_share_scales_with_active_banks():
    # C_in of 2 units makes 6 active units against C_bg's 4
    changed = ideal_figures(caps=capacitors(c_in=(2, 2)), **offsets(1e-3, 1e-3))
    share = Converter(changed, NOMINAL).offset_share(27.0)
    assert share == pytest.approx(6 * 1e-3 / (4 * ideal_dvbe(27.0)), rel=1e-9)


@pytest.mark.parametrize("name", ["ota_offset_chop_low", "ota_offset_chop_high"])
def test_rejects_missing_or_garbled_offset(name):
    with pytest.raises(ValueError, match=name):
        Converter(ideal_figures(**{name: np.zeros(11)}), NOMINAL)
    garbled = np.zeros(12)
    garbled[4] = np.nan
    with pytest.raises(ValueError, match=name):
        Converter(ideal_figures(**{name: garbled}), NOMINAL)


# Tables and ranges


def test_rejects_points_outside_tables(figures):
    model = Converter(figures, NOMINAL)
    with pytest.raises(TableRangeError, match="FE_P"):
        model.input_voltage(12.0, 27.0, 128)
    with pytest.raises(TableRangeError, match="temperature"):
        model.input_voltage(7.0, 55.0, 128)
    with pytest.raises(TableRangeError, match="temperature"):
        model.temperature_conversion(-1.0, 128)
    with pytest.raises(ValueError, match="trim code"):
        model.input_voltage(7.0, 27.0, 256)


def test_rejects_odd_cycles(figures):
    with pytest.raises(ValueError):
        Converter(figures, NOMINAL).ph_conversion(7.0, 27.0, 128, 127)


def test_follower_table_is_smooth_and_linear_in_temperature(figures):
    # a square-law follower read between grid points and between 25 and 27 °C
    grid = figures.nernst_grid
    temps = figures.temps_c
    offset = 0.3 + 0.001 * temps[:, None]
    changed = ideal_figures(fe_p=offset + 0.8 * grid + 0.2 * grid**2)
    model = Converter(changed, NOMINAL)
    gate = 0.2 + 0.0123
    value = model.fe_p(np.array([gate]), np.array([26.0]))[0]
    assert value == pytest.approx(0.3 + 0.026 + 0.8 * gate + 0.2 * gate**2, abs=1e-9)


def test_single_count_at_the_agreement_point(figures):
    # 31.7 and 87.7 counts in 128 cycles
    assert abs(conversion_count(figures, NOMINAL, 0, 27.0, 128, ph=4.0, code=128) - 31.7) <= 1
    assert abs(conversion_count(figures, NOMINAL, 1, 27.0, 128) - 87.7) <= 1
    with pytest.raises(ValueError):
        conversion_count(figures, NOMINAL, 2, 27.0, 128)


# Noise


def test_sinc_kernel():
    cycles = 1024
    assert sinc_kernel(0.0, cycles) == 1.0
    assert sinc_kernel(1 / (cycles * PERIOD), cycles) == pytest.approx(0.0, abs=1e-20)
    assert sinc_kernel(1 / PERIOD, cycles) == pytest.approx(1.0)
    assert sinc_kernel(1.5 / (cycles * PERIOD), cycles) == pytest.approx((2 / (3 * np.pi)) ** 2, rel=1e-3)


@pytest.mark.parametrize("cycles", [128, 1024, 4096])
def test_white_follower_noise_is_sampled_white_noise(cycles):
    # white to 10 MHz, far past 1/T: every sample carries all of it, and N samples average it
    density = 1e-14
    freq = np.logspace(0, 7, 71)
    psd = np.full(freq.size, density)
    variance = follower_noise_variance(freq, psd, cycles)[0]
    assert variance == pytest.approx(density * 1e7 / cycles, rel=0.03)


def test_narrow_follower_noise_is_not_averaged():
    # noise below 1/(NT) passes the average whole, so its variance does not fall with N
    freq = np.logspace(-2, 5, 71)
    psd = 1e-10 / (1 + (freq / 0.1) ** 4)
    one = follower_noise_variance(freq, psd, 128)[0]
    four = follower_noise_variance(freq, psd, 1024)[0]
    assert four == pytest.approx(one, rel=0.02)

    # ∫ S df = 1e-10·0.1·π/(2·√2)
    assert one == pytest.approx(1.1107e-11, rel=0.02)


def test_rejects_noise_table_short_of_the_sampling_rate():
    freq = np.logspace(0, 4, 41)
    with pytest.raises(ValueError, match="aliasing"):
        follower_noise_variance(freq, np.full(freq.size, 1e-14), 1024)


def test_ktc_noise_scales_with_root_n():
    silent = ideal_figures(noise_psd=np.full((12, 81), 1e-40))
    model = Converter(silent, NOMINAL)
    short, short_ph = model.noise(7.0, 27.0, 1024)
    long, long_ph = model.noise(7.0, 27.0, 4096)
    assert short / long == pytest.approx(2.0, rel=1e-6)
    assert short_ph / long_ph == pytest.approx(2.0, rel=1e-6)

    # 20 kT/C_unit a cycle over both sides (C_in and C_bg, twice a cycle), 28.5 µV over 1024
    assert short == pytest.approx(28.5e-6, rel=0.005)
    assert short == pytest.approx(np.sqrt(20 * BOLTZMANN * 300.15 / UNIT / 1024), rel=1e-9)

    # C_ext is idle in pH mode
    wide = Converter(ideal_figures(noise_psd=silent.noise_psd, caps=capacitors(c_ext=(8, 8))), NOMINAL)
    assert wide.noise(7.0, 27.0, 1024)[0] == pytest.approx(short, rel=1e-12)

    # in pH through a unity follower and 55 mV/pH at 25 °C
    assert short_ph == pytest.approx(short / (55e-3 * 300.15 / 298.15), rel=1e-6)


def test_noise_adds_follower_term(figures):
    model = Converter(figures, NOMINAL)
    volts, _ = model.noise(7.0, 27.0, 1024)
    ktc = model.ktc_variance(27.0, 1024)
    follower = model.follower_variance(27.0, 1024)
    assert follower > 0
    assert volts**2 == pytest.approx(ktc + follower, rel=1e-9)
