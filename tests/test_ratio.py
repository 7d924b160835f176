import pytest

from pirel.ratio import (
    count_ones,
    ideal_ph_count,
    ideal_temperature_count,
    incremental_count,
    ph_ratio,
    temperature_ratio,
)

DVBE = 0.08


def test_positive_stream():
    bits = [1, 1, 1, 0] * 32
    ones = count_ones(bits)
    assert ones == 96
    assert ph_ratio(ones, len(bits)) == pytest.approx(0.5)
    assert temperature_ratio(ones, len(bits)) == pytest.approx(0.75)


def test_negative_stream():
    bits = [0, 1, 0, 0, 0, 0, 0, 1] * 16
    ones = count_ones(bits)
    assert ones == 32
    assert ph_ratio(ones, len(bits)) == pytest.approx(-0.5)
    assert temperature_ratio(ones, len(bits)) == pytest.approx(0.25)


@pytest.mark.parametrize("cycles", [128, 1024])
@pytest.mark.parametrize("v_in", [-0.29, -0.1, -0.0021, 0.0, 0.0013, 0.07, 0.25])
def test_incremental_count_follows_closed_form(v_in, cycles):
    ones = incremental_count(v_in, 4 * DVBE, cycles)
    assert abs(ones - ideal_ph_count(v_in, DVBE, cycles)) <= 1


def test_incremental_count_sign():
    assert incremental_count(0.1, 4 * DVBE, 1024) > 512 + 100
    assert incremental_count(-0.1, 4 * DVBE, 1024) < 512 - 100


def test_ideal_counts():
    assert ideal_ph_count(0.16, DVBE, 1024) == pytest.approx(768)
    assert ideal_temperature_count(DVBE, 0.32, 1024) == pytest.approx(256)


@pytest.mark.parametrize(
    "call",
    [
        lambda: ph_ratio(5, 0),
        lambda: ph_ratio(129, 128),
        lambda: ph_ratio(-1, 128),
        lambda: temperature_ratio(1.5, 128),
        lambda: count_ones([0, 1, 2]),
        lambda: incremental_count(0.1, 0.32, 0),
        lambda: incremental_count(float("nan"), 0.32, 128),
        lambda: ideal_ph_count(0.1, 0.0, 128),
        lambda: ideal_temperature_count(DVBE, 0.32, -4),
    ],
)
def test_rejects_bad_input(call):
    with pytest.raises(ValueError):
        call()
