"""Figures of a whole-circuit conversion run: stray decisions and the solver's cost."""

from pathlib import Path

import numpy as np

from pirel.logs import SimulationError, read_rusage, read_table
from pirel.netlist import count_devices
from pirel.timing import decision_flips, falling_edges


def run_figures(folder, log_name, netlist_name):
    """decision_flips and the device evaluations a clock cycle of a convert deck's run in folder.

    The deck writes CLK and BS to decision.txt, and the first rising clock edge, the clock period, the
    run's length in clock cycles and the settled supply to sampling.txt.
    """
    folder = Path(folder)

    # wrdata gives every vector its own scale column
    waves = read_table(folder / "decision.txt", 4)
    time, clock, bs = waves[:, 0], waves[:, 1], waves[:, 3]
    start, period, cycles, supply = read_table(folder / "sampling.txt", 4)[0]
    if not (period > 0 and cycles > 0 and supply > 0):
        raise SimulationError("sampling.txt holds a period, run length or supply that is not positive")

    # every cycle of the run opens a decision window at its falling edge
    openings = falling_edges(time, clock, supply / 2)
    openings = openings[openings > start]
    expected = int(np.ceil(cycles - start / period - 0.5 - 1e-6))
    if len(openings) < expected:
        raise SimulationError(f"expected {expected} falling clock edges, found {len(openings)}")

    usage = read_rusage((folder / log_name).read_text(errors="replace"))
    devices = count_devices(folder / netlist_name)
    if devices == 0:
        raise SimulationError(f"{netlist_name} holds no MOS device")

    return {
        "decision_flips": decision_flips(time, bs, openings, supply / 2, start),
        "newton_iterations": usage["iterations"],
        "accepted_points": usage["accepted"],
        "rejected_points": usage["rejected"],
        "mos_devices": devices,
        "run_cycles": cycles,
        "evaluations_per_cycle": usage["iterations"] * devices / cycles,
        "transient_seconds": usage["seconds"],
    }
