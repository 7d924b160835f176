"""Error model of one part at the corner: its block runs, the production procedure and the sweep."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirel.blocks import run_blocks, save, summary  # noqa: E402
from pirel.calibration import sweep  # noqa: E402
from pirel.logs import SimulationError, environment_value  # noqa: E402
from pirel.model import Converter  # noqa: E402
from pirel.sensor import NOMINAL, draw_part  # noqa: E402


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(environment_value("SIGNOFF_DIR"))
    seed_text = os.environ.get("SIGNOFF_SEED", "").strip()

    start = children_cpu()
    figures = run_blocks(
        folder,
        header=environment_value("SIGNOFF_HEADER"),
        netlist=environment_value("SIGNOFF_NETLIST"),
        corner=environment_value("SIGNOFF_CORNER"),
        process=environment_value("SIGNOFF_PROCESS"),
        vdd=float(environment_value("SIGNOFF_VDD")),
        seed=int(seed_text) if seed_text else None,
    )
    cpu = children_cpu() - start
    save(figures, folder / "blocks.npz")

    for name, value in summary(figures).items():
        print(f"{name} = {value:.6g}")
    print(f"blocks_cpu_s = {cpu:.2f}")

    # the seed draws the sensor part as well as the mismatch
    part = draw_part(figures.seed) if figures.seed is not None else NOMINAL
    start = own_cpu()
    result = sweep(Converter(figures, part))
    model_cpu = own_cpu() - start

    record = result.record
    print(f"trim_code = {record.code}")
    print(f"temp_err_c = {result.temp_err_c:.4f}")
    print(f"ph_err = {result.ph_err:.4f}")
    for cycles, error in result.ph_err_by_temperature_cycles.items():
        print(f"ph_err_t{cycles} = {error:.4f}")
    print(f"ph_noise_rms = {result.ph_noise_rms:.5f}")
    print(f"fs_max = {result.fs_max:.4f}")
    print(f"offset_share = {result.offset_share_max:.4f}")
    print(f"model_cpu_s = {model_cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
