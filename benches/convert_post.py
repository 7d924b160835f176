"""Stray BS changes and the solver's cost of a convert run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pirel.calibration import reading_energy_nj  # noqa: E402
from pirel.conversion import run_figures  # noqa: E402
from pirel.logs import SimulationError, read_figures  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in run_figures(folder, "run.log", "run.sp").items():
        print(f"{name} = {value:.6g}")

    # VDD energy of a pH reading at this run's supply current
    figures = read_figures((folder / "run.log").read_text(errors="replace"))
    missing = [name for name in ("idd_ua", "vdd_v", "wake_cycles") if name not in figures]
    if missing:
        raise SimulationError(f"the convert deck printed no {', '.join(missing)}")
    energy = reading_energy_nj(figures["idd_ua"], figures["vdd_v"], figures["wake_cycles"])
    print(f"reading_nj = {energy:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
