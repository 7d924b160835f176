"""Full-scale spread of the model bench's seeded parts, from a `make fullscale` run."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirel.logs import SimulationError, read_figures  # noqa: E402
from pirel.yields import spread  # noqa: E402

LIMIT = 0.6


def part_figures(folder):
    logs = sorted(Path(folder).glob("spec/model/*_sample_*/command.log"))
    if not logs:
        raise SimulationError(f"no seeded model runs under {folder}")
    rows = []
    for log in logs:
        figures = read_figures(log.read_text(errors="replace"))
        missing = [name for name in ("fs_max", "offset_share") if name not in figures]
        if missing:
            raise SimulationError(f"{log} has no {', '.join(missing)}")
        rows.append((figures["fs_max"], figures["offset_share"]))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args()

    rows = part_figures(args.folder)
    full_scale = spread([row[0] for row in rows], LIMIT)
    shares = [row[1] for row in rows]
    print(f"parts = {full_scale.parts}")
    print(f"fs_mean = {full_scale.mean:.4f}")
    print(f"fs_sigma = {full_scale.sigma:.4f}")
    print(f"fs_max = {full_scale.worst:.4f}")
    print(f"fs_over_limit = {full_scale.over_limit}")
    print(f"fs_sigmas_to_limit = {full_scale.sigmas_to_limit:.2f}")
    print(f"fs_implied_yield_pct = {100 * full_scale.implied_yield:.4f}")
    print(f"offset_share_mean = {sum(shares) / len(shares):.4f}")
    print(f"offset_share_max = {max(shares):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"fullscale: {error}", file=sys.stderr)
        sys.exit(1)
