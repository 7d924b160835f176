"""DNL, LSB and reference current of the trim DAC from the code sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pirel.dac import linearity  # noqa: E402
from pirel.logs import SimulationError, read_table  # noqa: E402

CODES = 256


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # wrdata gives every vector its own scale column
    table = read_table(folder / "dac_levels.txt", 6)
    codes, levels, currents = table[:, 1], table[:, 3], table[:, 5]

    if len(codes) != CODES or not np.array_equal(codes, np.arange(CODES)):
        raise SimulationError(f"expected codes 0 to {CODES - 1} in order, found {len(codes)} rows")

    result = linearity(levels)
    print(f"dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"dnl_min_lsb = {result.dnl_min:.4f}")
    print(f"min_step_lsb = {result.min_step:.4f}")
    print(f"lsb_mv = {result.lsb * 1e3:.5f}")
    print(f"ref_current_ua = {np.abs(currents).max() * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"dac_post: {error}", file=sys.stderr)
        sys.exit(1)
