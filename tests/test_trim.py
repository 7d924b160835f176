import pytest

from pirel.ratio import incremental_count
from pirel.trim import search_code

LSB = 0.47e-3
V_REF = 4 * 0.08


def part(null):
    # Converter input falls by one LSB per code and crosses zero at code null
    def convert(code, cycles):
        return incremental_count((null - code) * LSB, V_REF, cycles)

    return convert


# A 128-cycle conversion cannot resolve a few millivolts, so its search stops codes short
@pytest.mark.parametrize("null", [137.3, 64.45, 200.2])
def test_finds_null(null):
    convert = part(null)
    code = search_code(convert)
    short = search_code(convert, decide_cycles=128, final_cycles=128)

    assert abs(code - null) <= 1
    assert abs(code - null) < abs(short - null)


def test_clips_at_top():
    assert search_code(part(300.0)) == 255


def test_rejects_bad_count():
    with pytest.raises(ValueError):
        search_code(lambda code, cycles: cycles + 1)
