import numpy as np
import pytest

from pirel.dac import linearity

STEP = 1e-3


def staircase(changes):
    steps = np.full(255, STEP)
    for code, size in changes.items():
        steps[code] = size * STEP
    return np.concatenate([[0.2], 0.2 + np.cumsum(steps)])


# A missing code (2 LSB then 0) and one long step of 1.4 LSB that moves the end point
@pytest.mark.parametrize("pair", [(2.0, 0.0), (0.0, 2.0)])
def test_missing_code(pair):
    levels = staircase({100: pair[0], 101: pair[1], 10: 1.4})
    result = linearity(levels)

    lsb = (255 + 0.4) * STEP / 255
    assert result.lsb == pytest.approx(lsb)
    assert result.dnl_max == pytest.approx(2 * STEP / lsb - 1)
    assert result.dnl_min == pytest.approx(-1.0)
    assert result.min_step == pytest.approx(0.0, abs=1e-12)


def test_falling_staircase():
    levels = staircase({100: 2.0, 101: 0.0, 10: 1.4})[::-1]
    result = linearity(levels)
    assert result.lsb < 0
    assert result.dnl_max == pytest.approx(2 * STEP / ((255.4) * STEP / 255) - 1)
    assert result.dnl_min == pytest.approx(-1.0)


def test_ideal_staircase():
    result = linearity(staircase({}))
    assert result.lsb == pytest.approx(STEP)
    assert abs(result.dnl_max) < 1e-9
    assert abs(result.dnl_min) < 1e-9
    assert result.min_step == pytest.approx(1.0)


@pytest.mark.parametrize(
    "levels",
    [[0.0, 1.0], [0.0, float("nan"), 2.0], [[0.0, 1.0], [2.0, 3.0]], [1.0, 1.0, 1.0]],
)
def test_rejects_bad_levels(levels):
    with pytest.raises(ValueError):
        linearity(levels)
