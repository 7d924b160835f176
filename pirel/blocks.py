"""Block runs in ngspice that give the error model its figures at one corner and part."""

import math
import subprocess
from dataclasses import fields
from pathlib import Path

import numpy as np

from pirel.figures import CODES, BlockFigures, Capacitors
from pirel.logs import SimulationError, check_run, read_figures, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SENSOR = ROOT / "benches" / "sensor.spice"

# the decks' lists, and the grid of their temperature sweeps, which lacks 27 degC
TEMPERATURES = np.array([0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50], dtype=float)
SWEPT = np.arange(0, 51, 5, dtype=float)
ROOM = 27.0
OTA_SWEPT = np.arange(0, 51, 1, dtype=float)

# deck names with the tables that each one writes
RUNS = {
    "sc_int": (),
    "ota_start": ("ota_start.ic",),
    "ota": ("ota_steps.txt",),
    "ptat": ("ptat_op.txt", "ptat_sweep.txt"),
    "fe": ("fe_p.txt", "fe_p_27.txt", "fe_n.txt", "fe_n_27.txt", "fe_op.txt"),
    "fe_noise": ("noise_op.txt", "noise_psd.txt"),
    "trim_dac": ("dac_levels.txt", "dac_levels_27.txt", "dac_check.txt"),
}

CAPACITORS = ("c_in", "c_bg", "c_ext", "c_int")

# plausible ranges, outside of which an operating point is taken as false
VBE_RANGE = (0.4, 0.9)
DVBE_RANGE = (0.04, 0.12)
FOLLOWER_SHIFT = (0.1, 0.6)
CAPACITANCE_RANGE = (10e-15, 10e-12)
OTA_GAIN_RANGE = (100.0, 1e7)
OTA_OUTPUT_CM = (0.3, 0.8)
OTA_OFFSET_MAX = 0.03

# agreement between the two solutions of one point, and the coupling allowed between the followers
PTAT_AGREEMENT = 10e-6
FE_AGREEMENT = 20e-6
DAC_AGREEMENT = 1e-6
FE_COUPLING = 20e-6
DAC_MARGIN = 1e-3

# The OTA's injection steps the differential input by 20 mV, which moves the outputs by almost exactly
# that much while the loop holds. The gain may bend over temperature, but not jump.
OTA_STEP = 0.02
OTA_STEP_TOLERANCE = 0.05
OTA_ROUGHNESS = 0.01

# OTA configurations, each a pair of injection steps at one chopper state, output level and input common
# mode. The deck visits them in one cycle per temperature in which each row changes exactly one control, the
# chopper only at balance, and which ends where it began.
OTA_LEVEL_STEP = 0.05
OTA_LEVELS = OTA_LEVEL_STEP * np.arange(-2, 3)
OTA_COMMON_MODES = (0.40, 0.65)
OTA_VISITS = (0, 1, 2, 1, 0, -1, -2, -1, 0)
OTA_CONFIGURATIONS = 2 * len(OTA_LEVELS) * len(OTA_COMMON_MODES)
OTA_COLUMNS = 8

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def deck_text(name, header, netlist):
    """The deck's template with the sign-off's models and cells and the bench's sensor after its title."""
    template = (DECKS / f"{name}.sp").read_text().replace("$DECKS", str(DECKS))
    title, _, body = template.partition("\n")
    includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{SENSOR}"']
    return "\n".join([title, *includes, body])


def values(path, count, rows=None):
    """The value columns of a wrdata table, which gives every vector its own scale column."""
    table = read_table(path, 2 * count)[:, 1::2]
    if rows is not None and len(table) != rows:
        raise SimulationError(f"{Path(path).name}: expected {rows} rows, found {len(table)}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{Path(path).name}: holds a value that is not finite")
    return table


def expect_temperatures(found, expected, what):
    found = np.asarray(found, dtype=float)
    if found.shape != np.shape(expected) or np.max(np.abs(found - expected)) > 1e-6:
        raise SimulationError(f"{what}: temperatures {found.tolist()} are not {np.asarray(expected).tolist()}")


def with_room(swept, room):
    """Rows at SWEPT with the row at 27 degC put in its place, giving rows at TEMPERATURES."""
    position = int(np.searchsorted(SWEPT, ROOM))
    return np.insert(np.asarray(swept), position, room, axis=0)


def swept_rows(table, points, what):
    """A nested sweep with temperature inner, as an array (temperatures, points, columns)."""
    if len(table) != points * len(SWEPT):
        raise SimulationError(f"{what}: expected {points * len(SWEPT)} rows, found {len(table)}")
    grid = table.reshape(points, len(SWEPT), table.shape[1]).transpose(1, 0, 2)
    for row in grid:
        if np.ptp(row[:, 0]) > 1e-6:
            raise SimulationError(f"{what}: the inner sweep is not temperature")
    expect_temperatures(grid[:, 0, 0], SWEPT, what)
    return grid


def common_grid(grid, what):
    """The swept gate voltage, which must be the same at every temperature."""
    reference = grid[0]
    if np.max(np.abs(grid - reference)) > 1e-9:
        raise SimulationError(f"{what}: the swept voltage differs between temperatures")
    if np.any(np.diff(reference) <= 0):
        raise SimulationError(f"{what}: the swept voltage does not rise")
    return reference


def read_capacitors(figures):
    sides = {}
    for name in CAPACITORS:
        pair = []
        for side in ("p", "n"):
            key = f"{name}_{side}"
            if key not in figures:
                raise SimulationError(f"no figure {key}")
            value = figures[key]
            if not CAPACITANCE_RANGE[0] < value < CAPACITANCE_RANGE[1]:
                raise SimulationError(f"{key} = {value:.4g} F is not a capacitance of this block")
            pair.append(value)
        sides[name] = tuple(pair)
    return Capacitors(**sides)


def read_ptat(folder):
    points = values(Path(folder) / "ptat_op.txt", 4, rows=2 * len(TEMPERATURES))
    celsius, chop, dvbe, vbe = points.T
    expect_temperatures(celsius[0::2], TEMPERATURES, "ptat_op.txt")
    expect_temperatures(celsius[1::2], TEMPERATURES, "ptat_op.txt")
    if not (np.all(chop[0::2] == 0) and np.all(chop[1::2] == 1)):
        raise SimulationError("ptat_op.txt: chopper states are not low then high at each temperature")

    for name, value, (low, high) in (("VBE1", vbe, VBE_RANGE), ("delta VBE", dvbe, DVBE_RANGE)):
        outside = (value < low) | (value > high)
        if np.any(outside):
            index = int(np.argmax(outside))
            raise SimulationError(
                f"ptat_op.txt: {name} of {value[index]:.4f} V at {celsius[index]:g} degC is outside "
                f"{low} to {high} V, a false operating point"
            )
    low_state, high_state = dvbe[0::2], dvbe[1::2]

    # continuation sweep in each chopper state, against the points above
    sweep = values(Path(folder) / "ptat_sweep.txt", 3, rows=2 * len(SWEPT))
    for state, solved in ((0, low_state), (1, high_state)):
        rows = sweep[state * len(SWEPT) : (state + 1) * len(SWEPT)]
        expect_temperatures(rows[:, 0], SWEPT, "ptat_sweep.txt")
        if not np.all(rows[:, 1] == state):
            raise SimulationError("ptat_sweep.txt: chopper states out of order")
        difference = np.abs(np.delete(solved, list(TEMPERATURES).index(ROOM)) - rows[:, 2])
        if difference.max() > PTAT_AGREEMENT:
            raise SimulationError(
                f"ptat: the operating point and the sweep disagree by {difference.max() * 1e6:.2f} uV "
                f"at {SWEPT[np.argmax(difference)]:g} degC with CHOP {'high' if state else 'low'}"
            )
    return low_state, high_state


def read_follower(folder, swept_name, room_name, what):
    """One follower's output over its own gate, and the other output over the same sweep."""
    folder = Path(folder)
    room = values(folder / room_name, 4)
    grid = swept_rows(values(folder / swept_name, 4), len(room), swept_name)
    expect_temperatures(room[:, 0], np.full(len(room), ROOM), room_name)
    gates = with_room(grid[:, :, 1], room[:, 1])
    outputs = with_room(grid[:, :, 2], room[:, 2])
    others = with_room(grid[:, :, 3], room[:, 3])
    gate = common_grid(gates, what)

    if np.any(np.diff(outputs, axis=1) <= 0):
        raise SimulationError(f"{what}: the output does not rise with its gate")
    shift = outputs - gate
    if shift.min() < FOLLOWER_SHIFT[0] or shift.max() > FOLLOWER_SHIFT[1]:
        raise SimulationError(
            f"{what}: the output sits {shift.min():.3f} to {shift.max():.3f} V above its gate, a false operating point"
        )
    coupling = np.ptp(others, axis=1).max()
    if coupling > FE_COUPLING:
        raise SimulationError(f"{what}: the other follower moves by {coupling * 1e6:.2f} uV over this sweep")
    return gate, outputs, coupling


def read_fe(folder):
    nernst, fe_p, coupling_p = read_follower(folder, "fe_p.txt", "fe_p_27.txt", "FE_P")
    refg, fe_n, coupling_n = read_follower(folder, "fe_n.txt", "fe_n_27.txt", "FE_N")

    # both gates at 0.2 V, solved afresh at every temperature
    points = values(Path(folder) / "fe_op.txt", 5, rows=len(TEMPERATURES))
    expect_temperatures(points[:, 0], TEMPERATURES, "fe_op.txt")
    for index, (_, gate_p, gate_n, level_p, level_n) in enumerate(points):
        swept_p = np.interp(gate_p, nernst, fe_p[index])
        swept_n = np.interp(gate_n, refg, fe_n[index])
        worst = max(abs(level_p - swept_p), abs(level_n - swept_n))
        if worst > FE_AGREEMENT:
            raise SimulationError(
                f"fe: the operating point and the sweeps disagree by {worst * 1e6:.2f} uV at "
                f"{TEMPERATURES[index]:g} degC"
            )
    return nernst, fe_p, refg, fe_n, max(coupling_p, coupling_n)


def read_noise(folder, vrl, vrh):
    folder = Path(folder)
    points = values(folder / "noise_op.txt", 5, rows=len(TEMPERATURES))
    expect_temperatures(points[:, 0], TEMPERATURES, "noise_op.txt")
    _, nernst, refg, fe_p, fe_n = points.T
    shifts = np.concatenate([fe_p - nernst, fe_n - refg])
    if shifts.min() < FOLLOWER_SHIFT[0] or shifts.max() > FOLLOWER_SHIFT[1]:
        raise SimulationError("noise_op.txt: a follower output is not where its gate puts it, a false operating point")
    if np.any(refg < vrl) or np.any(refg > vrh):
        raise SimulationError("noise_op.txt: REFG at code 128 lies outside VRL to VRH")

    table = read_table(folder / "noise_psd.txt", 2)
    if len(table) % len(TEMPERATURES) or not np.all(np.isfinite(table)):
        raise SimulationError(f"noise_psd.txt: {len(table)} rows are not {len(TEMPERATURES)} whole spectra")
    # the scale column is the frequency
    frequency = table[:, 0].reshape(len(TEMPERATURES), -1)
    psd = table[:, 1].reshape(len(TEMPERATURES), -1)
    reference = frequency[0]
    if np.any(np.diff(reference) <= 0) or np.max(np.abs(frequency / reference - 1)) > 1e-9:
        raise SimulationError("noise_psd.txt: the spectra do not share one rising frequency grid")
    if not np.all(psd > 0):
        raise SimulationError("noise_psd.txt: a noise density is not positive")
    return reference, psd


def read_dac(folder, vrl, vrh):
    folder = Path(folder)
    room = values(folder / "dac_levels_27.txt", 3, rows=CODES)
    grid = swept_rows(values(folder / "dac_levels.txt", 3), CODES, "dac_levels.txt")
    expect_temperatures(room[:, 0], np.full(CODES, ROOM), "dac_levels_27.txt")
    codes = with_room(grid[:, :, 1], room[:, 1])
    levels = with_room(grid[:, :, 2], room[:, 2])
    if not np.all(codes == np.arange(CODES)):
        raise SimulationError(f"trim_dac: codes are not 0 to {CODES - 1} in order")
    check_monotonic(levels)
    if levels.min() < vrl - DAC_MARGIN or levels.max() > vrh + DAC_MARGIN:
        raise SimulationError(
            f"trim_dac: REFG spans {levels.min() * 1e3:.2f} to {levels.max() * 1e3:.2f} mV, outside VRL to VRH"
        )

    # the codes again from the top down at 25 degC
    check = values(folder / "dac_check.txt", 3, rows=CODES)[::-1]
    expect_temperatures(check[:, 0], np.full(CODES, 25.0), "dac_check.txt")
    if not np.all(check[:, 1] == np.arange(CODES)):
        raise SimulationError("dac_check.txt: codes are not 255 down to 0")
    difference = np.abs(levels[list(TEMPERATURES).index(25.0)] - check[:, 2])
    if difference.max() > DAC_AGREEMENT:
        raise SimulationError(
            f"trim_dac: the sweeps up and down disagree by {difference.max() * 1e6:.3f} uV at code "
            f"{int(np.argmax(difference))}, a false operating point"
        )
    return levels


def check_monotonic(levels):
    """Refuse a DAC whose level falls, or stands still, from one code to the next at any temperature."""
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    steps = np.diff(levels, axis=1)
    if np.any(steps <= 0):
        row, code = np.argwhere(steps <= 0)[0]
        where = f"at {TEMPERATURES[row]:g} degC " if len(levels) == len(TEMPERATURES) else ""
        raise SimulationError(
            f"trim_dac: not monotonic {where}from code {code} to {code + 1} "
            f"({levels[row, code] * 1e3:.4f} to {levels[row, code + 1] * 1e3:.4f} mV)"
        )


def ota_sequence():
    """Rows of the OTA deck's sweep as (injection sign, common-mode index, output level, chopper state).

    Levels go out and back from balance for each chopper state, the common mode alternates from one level
    to the next, and the injection's sign alternates inside a level, so each row changes one control.
    """
    rows = []
    sign, mode = -1, 0
    for chop in (0, 1):
        for visit in OTA_VISITS:
            level = OTA_LEVEL_STEP * visit
            for row_sign, row_mode in ((sign, mode), (-sign, mode), (-sign, 1 - mode), (sign, 1 - mode)):
                rows.append((row_sign, row_mode, level, chop))
            mode = 1 - mode
    rows.append(rows[0][:3] + (0,))
    return rows


def ota_sources():
    """The deck's B sources for the sweep index cfg, each a sum of steps at the half indices."""
    rows = ota_sequence()

    def steps(column, value=lambda x: x):
        levels = [value(row[column]) for row in rows]
        terms = [f"{levels[0]:g}"]
        for index in range(1, len(levels)):
            change = levels[index] - levels[index - 1]
            if abs(change) > 1e-12:
                terms.append(f"{change:+g}*(v(cfg) > {index - 0.5:g})")
        return " ".join(terms)

    lines = [
        "* OTA deck sweep, written by pirel/blocks.py (ota_sources) from ota_sequence()",
        f"BB0 b0 0 V={steps(0, lambda sign: (sign + 1) / 2)}",
        f"BB3 b3 0 V={steps(1)}",
        f"BOUT out 0 V={steps(2)}",
        f"BB1 b1 0 V={steps(3)}",
        "",
    ]
    return "\n".join(lines)


def ota_picks():
    """The configurations in order of first visit, and the sweep rows of each one's two injections."""
    rows = ota_sequence()
    order, picks = [], {}
    for index, (sign, mode, level, chop) in enumerate(rows[:-1]):
        key = (chop, round(level / OTA_LEVEL_STEP), mode)
        if key not in picks:
            order.append(key)
            picks[key] = {}
        picks[key].setdefault(sign, index)
    return order, np.array([[picks[key][-1], picks[key][1]] for key in order])


def ota_layout():
    """Chopper state and differential output level (V) of each OTA configuration."""
    order, _ = ota_picks()
    chop = np.array([key[0] for key in order])
    level = OTA_LEVEL_STEP * np.array([key[1] for key in order])
    return chop, level


def ota_steps(rows, what):
    """Gain and input-referred offset of each configuration from its two injection steps.

    Both come as (configurations, points). The offset is Vos in v_out = A·(v_inp − v_inn + Vos), which
    the pair gives as Vos = v_out/A − v_in at the mean of its two points.
    """
    chop, level = ota_layout()
    if np.any(rows[..., 2] != np.repeat(chop, 2)[:, None]):
        raise SimulationError(f"{what}: the chopper states are not those of the configurations")
    if np.any(np.abs(rows[..., 3] - np.repeat(level, 2)[:, None]) > 1e-9):
        raise SimulationError(f"{what}: the output levels are not those of the configurations")

    output, difference, output_cm = rows[..., 4], rows[..., 5], rows[..., 6]
    if np.any(output_cm < OTA_OUTPUT_CM[0]) or np.any(output_cm > OTA_OUTPUT_CM[1]):
        raise SimulationError(f"{what}: the output common mode leaves {OTA_OUTPUT_CM[0]} to {OTA_OUTPUT_CM[1]} V")
    if np.abs(difference).max() > OTA_OFFSET_MAX:
        raise SimulationError(f"{what}: the loop holds {np.abs(difference).max() * 1e3:.1f} mV across the inputs")

    step = output[1::2] - output[0::2]
    if np.any(np.abs(step / OTA_STEP - 1) > OTA_STEP_TOLERANCE):
        raise SimulationError(f"{what}: the outputs did not follow the injection, so the loop did not hold")
    gain = step / (difference[1::2] - difference[0::2])
    if np.any(gain < OTA_GAIN_RANGE[0]) or np.any(gain > OTA_GAIN_RANGE[1]):
        raise SimulationError(f"{what}: a gain of {gain.min():.4g} to {gain.max():.4g} is not this OTA's")

    centre = (output[1::2] + output[0::2]) / 2
    miss = np.abs(centre - level[:, None]).max()
    if miss > OTA_OFFSET_MAX:
        raise SimulationError(f"{what}: the output sits {miss * 1e3:.1f} mV away from its level")
    offset = centre / gain - (difference[1::2] + difference[0::2]) / 2
    return gain, offset


def signed_largest(values):
    """The value of largest magnitude in each row, with its sign."""
    values = np.asarray(values, dtype=float)
    return values[np.arange(len(values)), np.argmax(np.abs(values), axis=1)]


def read_ota(folder):
    """Lowest gain over every configuration, and the offset in each chopper state, by temperature.

    The offset of a chopper state is taken at balance (0 V out), as the value of largest magnitude over the
    input common modes, with its sign.
    """
    folder = Path(folder)
    length = len(ota_sequence())
    table = values(folder / "ota_steps.txt", OTA_COLUMNS, rows=length * len(OTA_SWEPT))
    grid = table.reshape(len(OTA_SWEPT), length, OTA_COLUMNS)
    if np.any(np.rint(grid[..., 1]) != np.arange(length)):
        raise SimulationError("ota_steps.txt: the sweep's indices are out of order")
    for row in grid.transpose(1, 0, 2):
        expect_temperatures(row[:, 0], OTA_SWEPT, "ota_steps.txt")

    _, picks = ota_picks()
    swept = grid[:, picks.ravel(), :].transpose(1, 0, 2)
    columns = np.searchsorted(OTA_SWEPT, TEMPERATURES)
    gains, offsets = ota_steps(swept, "ota_steps.txt")
    gains, offsets = gains.T[columns], offsets.T[columns]
    check_smooth(gains)

    chop, level = ota_layout()
    low = signed_largest(offsets[:, (level == 0) & (chop == 0)])
    high = signed_largest(offsets[:, (level == 0) & (chop == 1)])
    return gains.min(axis=1), low, high


def check_smooth(gains):
    """Refuse a gain that leaves the straight line between its neighbours in temperature by over 1 %."""
    logarithm = np.log(np.asarray(gains, dtype=float))
    weight = ((TEMPERATURES[1:-1] - TEMPERATURES[:-2]) / (TEMPERATURES[2:] - TEMPERATURES[:-2]))[:, None]
    bend = logarithm[1:-1] - ((1 - weight) * logarithm[:-2] + weight * logarithm[2:])
    if np.abs(bend).max() > OTA_ROUGHNESS:
        row, column = np.unravel_index(np.argmax(np.abs(bend)), bend.shape)
        raise SimulationError(
            f"ota: the gain of configuration {column} leaves its neighbours by {bend[row, column] * 100:.2f} % "
            f"at {TEMPERATURES[row + 1]:g} degC, a false operating point"
        )


def write_nodesets(source, target):
    """The node voltages that ngspice's wrnodev wrote, as .nodeset lines."""
    lines = [line for line in Path(source).read_text().splitlines() if line.startswith(".ic ")]
    if not lines:
        raise SimulationError(f"{Path(source).name} holds no node voltage")
    Path(target).write_text("".join(".nodeset " + line[4:] + "\n" for line in lines))


def run_deck(folder, name, header, netlist, vdd):
    """One ngspice run, judged by its log, giving its figures."""
    for table in RUNS[name]:
        (folder / table).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=False
        )
    text = log.read_text(errors="replace")
    check_run(text, done.returncode)
    figures = read_figures(text)
    if "supply" not in figures:
        raise SimulationError("the deck printed no supply")
    if abs(figures["supply"] - vdd) > 1e-6:
        raise SimulationError(f"the deck ran at {figures['supply']} V, not {vdd} V")
    return figures


def run_blocks(folder, header, netlist, corner, process, vdd, seed):
    """Every block run at one corner and part, checked, as the error model's figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd)

    results = {}
    (folder / "ota_sequence.spice").write_text(ota_sources())
    for name in RUNS:
        try:
            figures = run_deck(folder, name, header, netlist, vdd)
            if name == "ota_start":
                write_nodesets(folder / "ota_start.ic", folder / "ota_start.ns")
            if name == "sc_int":
                results[name] = read_capacitors(figures)
            elif name == "ota":
                results[name] = read_ota(folder)
            elif name == "ptat":
                results[name] = read_ptat(folder)
            elif name == "fe":
                results[name] = read_fe(folder)
            elif name == "trim_dac":
                for key in ("vrl", "vrh"):
                    if key not in figures:
                        raise SimulationError(f"the deck printed no {key}")
                results[name] = (figures["vrl"], figures["vrh"], read_dac(folder, figures["vrl"], figures["vrh"]))
            elif name == "fe_noise":
                results[name] = folder
        except (SimulationError, ValueError) as error:
            raise SimulationError(f"{name}.log: {error}") from None

    vrl, vrh, dac_refg = results["trim_dac"]
    try:
        noise_freq, noise_psd = read_noise(results["fe_noise"], vrl, vrh)
    except (SimulationError, ValueError) as error:
        raise SimulationError(f"fe_noise.log: {error}") from None
    nernst, fe_p, refg, fe_n, _ = results["fe"]
    dvbe_low, dvbe_high = results["ptat"]

    figures = BlockFigures(
        corner=corner,
        process=process,
        vdd=vdd,
        seed=seed,
        temps_c=TEMPERATURES.copy(),
        vrl=vrl,
        vrh=vrh,
        caps=results["sc_int"],
        dvbe_chop_low=dvbe_low,
        dvbe_chop_high=dvbe_high,
        ota_gain=results["ota"][0],
        ota_offset_chop_low=results["ota"][1],
        ota_offset_chop_high=results["ota"][2],
        nernst_grid=nernst,
        fe_p=fe_p,
        refg_grid=refg,
        fe_n=fe_n,
        dac_refg=dac_refg,
        noise_freq=noise_freq,
        noise_psd=noise_psd,
    )
    return figures.check()


def summary(figures):
    """A few block figures for the bench's output."""
    caps = figures.caps
    unit = np.mean(caps.c_in)
    temps = np.asarray(figures.temps_c)
    dvbe = (np.asarray(figures.dvbe_chop_low) + np.asarray(figures.dvbe_chop_high)) / 2
    ideal = BOLTZMANN_OVER_CHARGE * (temps + 273.15) * math.log(24)
    error = 100 * (dvbe / ideal - 1)

    # FE_P at the REFG grid's voltages, inside the Nernst sweep
    offsets = [
        np.interp(figures.refg_grid, figures.nernst_grid, fe_p) - fe_n
        for fe_p, fe_n in zip(figures.fe_p, figures.fe_n)
    ]
    result = {
        "cbg_ratio": float(np.mean(caps.c_bg) / unit),
        "cext_ratio": float(np.mean(caps.c_ext) / unit),
        "cint_ratio": float(np.mean(caps.c_int) / unit),
        "ota_gain_db": 20 * math.log10(np.min(figures.ota_gain)),
        "ota_offset_max_mv": float(1e3 * np.abs([figures.ota_offset_chop_low, figures.ota_offset_chop_high]).max()),
        "fe_offset_max_mv": float(1e3 * np.max(np.abs(offsets))),
    }
    for celsius in (0.0, 50.0):
        index = int(np.argmin(np.abs(temps - celsius)))
        if temps[index] != celsius:
            raise ValueError(f"the figures hold no run at {celsius:g} degC")
        result[f"dvbe_err_{int(celsius)}c_pct"] = float(error[index])
    return result


def save(figures, path):
    """Write the figures as an npz file beside the run."""
    figures.check()
    arrays = {}
    for field in fields(figures):
        value = getattr(figures, field.name)
        if field.name == "caps":
            for name in CAPACITORS:
                arrays[f"caps_{name}"] = np.asarray(getattr(value, name), dtype=float)
        elif field.name == "seed":
            arrays["seed"] = np.array([] if value is None else [value], dtype=np.int64)
        elif isinstance(value, str):
            arrays[field.name] = np.array(value)
        else:
            arrays[field.name] = np.asarray(value, dtype=float)
    with open(path, "wb") as output:
        np.savez(output, **arrays)


def load(path):
    with np.load(path, allow_pickle=False) as stored:
        data = {name: stored[name] for name in stored.files}
    try:
        caps = Capacitors(**{name: tuple(float(side) for side in data.pop(f"caps_{name}")) for name in CAPACITORS})
        seed = data.pop("seed")
        entries = {}
        for field in fields(BlockFigures):
            if field.name in ("caps", "seed"):
                continue
            value = data.pop(field.name)
            if field.name in ("corner", "process"):
                entries[field.name] = str(value)
            elif field.name in ("vdd", "vrl", "vrh"):
                entries[field.name] = float(value)
            else:
                entries[field.name] = value
    except KeyError as missing:
        raise ValueError(f"{path} lacks {missing}") from None
    if data:
        raise ValueError(f"{path} holds unknown entries {sorted(data)}")
    figures = BlockFigures(caps=caps, seed=int(seed[0]) if seed.size else None, **entries)
    return figures.check()
