"""Stray BS changes and the solver's cost of a convert run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pirel.conversion import run_figures  # noqa: E402
from pirel.logs import SimulationError  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in run_figures(folder, "run.log", "run.sp").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
