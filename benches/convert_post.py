"""Counted cycles in which BS moves near the sequencer's sampling edge."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pirel.logs import SimulationError, read_table  # noqa: E402
from pirel.timing import decision_flips, rising_edges  # noqa: E402

COUNTED = 128


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # wrdata gives every vector its own scale column
    waves = read_table(folder / "decision.txt", 4)
    time, clock, bs = waves[:, 0], waves[:, 1], waves[:, 3]
    first, delay, supply = read_table(folder / "sampling.txt", 3)[0]

    # the sequencer counts BS at the rising edges that open cycles 2 to N + 1
    edges = rising_edges(time, clock, supply / 2)
    edges = edges[edges > first][:COUNTED] + delay
    if len(edges) != COUNTED:
        raise SimulationError(f"expected {COUNTED} counted edges, found {len(edges)}")

    print(f"decision_flips = {decision_flips(time, bs, edges, supply / 2)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
