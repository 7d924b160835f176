#!/usr/bin/env python3
"""Datasheet plots from the model bench's block figures at tt, slow and fast (make plots)."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirel.blocks import load  # noqa: E402
from pirel.calibration import sweep  # noqa: E402
from pirel.dac import linearity  # noqa: E402
from pirel.model import Converter  # noqa: E402
from pirel.sensor import NOMINAL  # noqa: E402

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE = (4.8, 3.2)


def corner_figures(runs):
    """The one blocks.npz under each corner's run folder."""
    figures = {}
    for corner in CORNERS:
        found = sorted((runs / corner).glob("spec/model/*/blocks.npz"))
        if len(found) != 1:
            raise SystemExit(f"plots: expected one blocks.npz under {runs / corner}, found {len(found)}")
        figures[corner] = load(found[0])
    return figures


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=110)
    plt.close(figure)


def count_against_ph(figures, results):
    model = Converter(figures["tt"], NOMINAL)
    code = results["tt"].record.code
    ph = np.linspace(4, 10, 49)
    figure, axes = plt.subplots(figsize=SIZE)
    for temp_c in (0, 27, 50):
        ones = model.ph_conversion(ph, np.full(ph.size, float(temp_c)), code, 1024).ones
        axes.plot(ph, ones, label=f"{temp_c} °C")
    axes.set_xlabel("pH")
    axes.set_ylabel("count of 1024")
    axes.set_title(f"pH conversion, tt, code {code} (model)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "count_ph.png")


def temperature_error(figures, results):
    temps = np.linspace(0, 50, 51)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        model = Converter(figures[corner], NOMINAL)
        record = results[corner].record
        mu_t = model.temperature_conversion(temps, 4096).ones / 4096
        axes.plot(temps, record.temperature_c(mu_t) - temps, color=COLOURS[corner], label=corner)
    axes.axhline(1, color="grey", lw=0.8, ls="--")
    axes.axhline(-1, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("error (°C)")
    axes.set_title("Temperature after calibration (model)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "temperature_error.png")


def ph_error(results):
    result = results["tt"]
    figure, axes = plt.subplots(figsize=SIZE)
    for column, temp_c in enumerate(result.temps_c):
        if temp_c in (0, 25, 50):
            axes.plot(result.ph, result.ph_error[:, column], marker=".", label=f"{temp_c:.0f} °C")
    axes.axhline(0.1, color="grey", lw=0.8, ls="--")
    axes.axhline(-0.1, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("pH")
    axes.set_ylabel("error (pH)")
    axes.set_title("pH after calibration, tt, 1024 cycles (model)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "ph_error.png")


def dac_dnl(figures):
    tt = figures["tt"]
    column = int(np.argmin(np.abs(tt.temps_c - 27)))
    result = linearity(tt.dac_refg[column])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(np.arange(1, result.dnl.size + 1), result.dnl, where="mid", lw=0.8)
    axes.axhline(0.8, color="grey", lw=0.8, ls="--")
    axes.axhline(-0.8, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title("Trim DAC, tt, 27 °C, nominal part (schematic)")
    axes.grid(alpha=0.3)
    save(figure, "dac_dnl.png")


def dvbe(figures):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        blocks = figures[corner]
        temps = np.asarray(blocks.temps_c)
        chopped = 0.5 * (np.asarray(blocks.dvbe_chop_low) + np.asarray(blocks.dvbe_chop_high))
        ideal = BOLTZMANN_OVER_CHARGE * (temps + 273.15) * math.log(24)
        axes.plot(temps, 100 * (chopped / ideal - 1), marker=".", color=COLOURS[corner], label=corner)
    axes.axhline(1, color="grey", lw=0.8, ls="--")
    axes.axhline(-1, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("ΔVBE error (%)")
    axes.set_title("Chopped ΔVBE against (kT/q)·ln 24 (extracted core)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "dvbe.png")


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "plots"
    figures = corner_figures(runs)
    results = {corner: sweep(Converter(figures[corner], NOMINAL)) for corner in CORNERS}

    count_against_ph(figures, results)
    temperature_error(figures, results)
    ph_error(results)
    dac_dnl(figures)
    dvbe(figures)


if __name__ == "__main__":
    main()
