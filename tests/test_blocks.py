import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pirel import blocks
from pirel.blocks import (
    OTA_CONFIGURATIONS,
    OTA_SWEPT,
    SWEPT,
    TEMPERATURES,
    check_monotonic,
    deck_text,
    load,
    ota_layout,
    ota_picks,
    ota_sequence,
    ota_sources,
    write_nodesets,
    read_capacitors,
    read_dac,
    read_fe,
    read_noise,
    read_ota,
    read_ptat,
    save,
    signed_largest,
    summary,
)
from pirel.figures import CODES, BlockFigures, Capacitors
from pirel.logs import SimulationError

CASES = Path(__file__).parent / "cases" / "blocks"
LSB = 0.12 / CODES


def write_table(path, rows):
    """Rows of vectors in ngspice's wrdata layout, each value after a scale column."""
    with open(path, "w") as output:
        for row in rows:
            output.write(" ".join(f" {row[0]:.10e}  {value:.10e}" for value in row) + " \n")


def ptat_case(tmp_path):
    for name in ("ptat_op.txt", "ptat_sweep.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def dac_levels(temperature):
    return 0.14 + LSB * np.arange(CODES) + 1e-6 * temperature


def write_dac(folder, levels_at=dac_levels):
    write_table(folder / "dac_levels.txt", [(t, code, levels_at(t)[code]) for code in range(CODES) for t in SWEPT])
    write_table(folder / "dac_levels_27.txt", [(27.0, code, levels_at(27.0)[code]) for code in range(CODES)])
    write_table(folder / "dac_check.txt", [(25.0, code, levels_at(25.0)[code]) for code in reversed(range(CODES))])


def no_offset(config, temperature):
    return 0.0


def ota_rows(temperatures, gain_of, offset_of=no_offset):
    """The deck's sweep rows, with v_out = A·(v_in + Vos) and v_in = level + injection − v_out."""
    order, _ = ota_picks()
    chop, level = ota_layout()
    rows = []
    for temperature in temperatures:
        for index, (sign, mode, row_level, row_chop) in enumerate(ota_sequence()):
            config = order.index((row_chop, round(row_level / 0.05), mode))
            gain = gain_of(config, temperature)
            drive = level[config] + 0.01 * sign + offset_of(config, temperature)
            output = gain * drive / (1 + gain)
            difference = drive - offset_of(config, temperature) - output
            rows.append((temperature, index, chop[config], level[config], output, difference, 0.5, 0.65))
    return rows


def write_ota(folder, gain_of, offset_of=no_offset):
    write_table(folder / "ota_steps.txt", ota_rows(OTA_SWEPT, gain_of, offset_of))


def write_follower(folder, swept, room, gates, shift=0.3, coupling=0.0):
    rows = [(t, gate, gate + shift, 0.5 + coupling * gate) for gate in gates for t in SWEPT]
    write_table(folder / swept, rows)
    write_table(folder / room, [(27.0, gate, gate + shift, 0.5 + coupling * gate) for gate in gates])


def write_fe(folder, coupling=0.0):
    write_follower(folder, "fe_p.txt", "fe_p_27.txt", np.linspace(-0.07, 0.47, 55), coupling=coupling)
    write_follower(folder, "fe_n.txt", "fe_n_27.txt", np.linspace(0.13, 0.27, 15), shift=0.31)
    write_table(folder / "fe_op.txt", [(t, 0.2, 0.2, 0.5, 0.51) for t in TEMPERATURES])


def figures(**changes):
    temps = TEMPERATURES.copy()
    ideal = blocks.BOLTZMANN_OVER_CHARGE * (temps + 273.15) * math.log(24)
    nernst = np.linspace(-0.07, 0.47, 55)
    refg = np.linspace(0.13, 0.27, 15)
    values = dict(
        corner="tt",
        process="tt",
        vdd=1.2,
        seed=None,
        temps_c=temps,
        vrl=0.14,
        vrh=0.26,
        caps=Capacitors((100e-15, 102e-15), (404e-15, 404e-15), (396e-15, 399.88e-15), (808e-15, 816.08e-15)),
        dvbe_chop_low=ideal * 1.012,
        dvbe_chop_high=ideal * 0.988,
        ota_gain=np.full(temps.size, 10000.0),
        ota_offset_chop_low=np.full(temps.size, 1.5e-3),
        ota_offset_chop_high=np.full(temps.size, -2.5e-3),
        nernst_grid=nernst,
        fe_p=np.tile(nernst + 0.3, (temps.size, 1)),
        refg_grid=refg,
        fe_n=np.tile(refg + 0.3, (temps.size, 1)) + np.linspace(0, 1e-3, temps.size)[:, None],
        dac_refg=np.tile(0.14 + LSB * np.arange(CODES), (temps.size, 1)),
        noise_freq=np.logspace(-3, 9, 121),
        noise_psd=np.full((temps.size, 121), 1e-14),
    )
    values.update(changes)
    return BlockFigures(**values)


# PTAT core


def test_ptat_gives_its_table(tmp_path):
    low, high = read_ptat(ptat_case(tmp_path))
    assert low[0] == pytest.approx(0.0721, abs=1e-12)
    assert high[0] == pytest.approx(0.0717, abs=1e-12)
    assert (low + high)[TEMPERATURES == 27][0] / 2 == pytest.approx(0.08, abs=1e-12)


def test_ptat_refuses_truncated_table(tmp_path):
    folder = ptat_case(tmp_path)
    lines = (folder / "ptat_op.txt").read_text().splitlines()
    (folder / "ptat_op.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SimulationError, match="rows"):
        read_ptat(folder)


def test_ptat_refuses_garbled_line(tmp_path):
    folder = ptat_case(tmp_path)
    text = (folder / "ptat_sweep.txt").read_text().replace("7.2100000000e-02", "7.21000x0000e-02", 1)
    (folder / "ptat_sweep.txt").write_text(text)
    with pytest.raises(SimulationError, match="not numeric"):
        read_ptat(folder)


def test_ptat_refuses_nan(tmp_path):
    folder = ptat_case(tmp_path)
    text = (folder / "ptat_op.txt").read_text().replace("7.0400000000e-01", "nan", 1)
    (folder / "ptat_op.txt").write_text(text)
    with pytest.raises(SimulationError, match="not finite"):
        read_ptat(folder)


def test_ptat_refuses_disagreeing_sweep(tmp_path):
    folder = ptat_case(tmp_path)
    text = (folder / "ptat_sweep.txt").read_text().replace("7.3600000000e-02", "7.3650000000e-02", 1)
    (folder / "ptat_sweep.txt").write_text(text)
    with pytest.raises(SimulationError, match="disagree"):
        read_ptat(folder)


def test_ptat_refuses_false_point(tmp_path):
    folder = ptat_case(tmp_path)
    text = (folder / "ptat_op.txt").read_text().replace("7.0400000000e-01", "3.0000000000e-01", 1)
    (folder / "ptat_op.txt").write_text(text)
    with pytest.raises(SimulationError, match="false operating point"):
        read_ptat(folder)


def test_ptat_refuses_missing_table(tmp_path):
    folder = ptat_case(tmp_path)
    (folder / "ptat_sweep.txt").unlink()
    with pytest.raises(SimulationError, match="no table"):
        read_ptat(folder)


# capacitors


def test_capacitors_from_figures():
    printed = {f"{name}_{side}": value for name, value in zip(("c_in", "c_bg", "c_ext", "c_int"), (1e-13, 4e-13, 4.1e-13, 8e-13)) for side in "pn"}
    printed["c_bg_n"] = 2e-13
    caps = read_capacitors(printed)
    assert caps.c_bg == (4e-13, 2e-13)
    assert caps.c_ext == (4.1e-13, 4.1e-13)


@pytest.mark.parametrize("change", [{"c_int_n": None}, {"c_in_p": -1e-13}, {"c_ext_p": 1e-9}])
def test_capacitors_refuse_missing_or_false(change):
    printed = {f"{name}_{side}": 1e-13 for name in ("c_in", "c_bg", "c_ext", "c_int") for side in "pn"}
    for key, value in change.items():
        if value is None:
            del printed[key]
        else:
            printed[key] = value
    with pytest.raises(SimulationError):
        read_capacitors(printed)


# trim DAC


def test_dac_gives_its_levels(tmp_path):
    write_dac(tmp_path)
    levels = read_dac(tmp_path, 0.14, 0.26)
    assert levels.shape == (TEMPERATURES.size, CODES)
    assert levels[6, 128] == pytest.approx(0.2 + 27e-6, abs=1e-9)
    assert levels[0, 255] == pytest.approx(0.14 + 255 * LSB, abs=1e-9)


@pytest.mark.parametrize("code", [1, 128, 255])
def test_dac_refuses_a_step_down(tmp_path, code):
    def levels_at(temperature):
        levels = dac_levels(temperature)
        if temperature == 40:
            levels[code] = levels[code - 1] - 0.1e-3
        return levels

    write_dac(tmp_path, levels_at)
    with pytest.raises(SimulationError, match=f"at 40 degC from code {code - 1} to {code}"):
        read_dac(tmp_path, 0.14, 0.26)


def test_dac_refuses_a_flat_step():
    levels = np.tile(dac_levels(0), (2, 1))
    levels[1, 77] = levels[1, 76]
    with pytest.raises(SimulationError, match="not monotonic"):
        check_monotonic(levels)


def test_dac_refuses_disagreeing_check(tmp_path):
    def check_level(temperature):
        levels = dac_levels(temperature)
        if temperature == 25:
            levels[208] -= 4.5e-3 * 1e-3
        return levels

    write_dac(tmp_path)
    write_table(
        tmp_path / "dac_check.txt", [(25.0, code, check_level(25.0)[code]) for code in reversed(range(CODES))]
    )
    with pytest.raises(SimulationError, match="code 208"):
        read_dac(tmp_path, 0.14, 0.26)


def test_dac_refuses_levels_outside_references(tmp_path):
    write_dac(tmp_path, lambda temperature: dac_levels(temperature) + 3e-3)
    with pytest.raises(SimulationError, match="outside VRL to VRH"):
        read_dac(tmp_path, 0.14, 0.26)


def test_dac_refuses_missing_code(tmp_path):
    write_dac(tmp_path)
    lines = (tmp_path / "dac_levels_27.txt").read_text().splitlines()
    (tmp_path / "dac_levels_27.txt").write_text("\n".join(lines[:100] + lines[101:]) + "\n")
    with pytest.raises(SimulationError, match="rows"):
        read_dac(tmp_path, 0.14, 0.26)


# OTA


def test_ota_layout():
    chop, level = ota_layout()
    assert chop.tolist() == [0] * 10 + [1] * 10
    assert level[::2] * 1e3 == pytest.approx([0, 50, 100, -50, -100, 0, 50, 100, -50, -100])
    assert np.count_nonzero(level == 0) == 4


def test_ota_sequence_changes_one_control_a_row():
    rows = ota_sequence()
    assert rows[-1] == rows[0]
    for before, after in zip(rows, rows[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1
        if before[3] != after[3]:
            assert before[2] == after[2] == 0
        assert abs(after[2] - before[2]) <= 0.05 + 1e-12


def test_ota_picks_pair_both_injections_of_each_configuration():
    order, picks = ota_picks()
    rows = ota_sequence()
    assert len(order) == len(set(order)) == OTA_CONFIGURATIONS
    for (chop, level, mode), (low, high) in zip(order, picks):
        assert rows[low] == (-1, mode, pytest.approx(0.05 * level), chop)
        assert rows[high] == (1, mode, pytest.approx(0.05 * level), chop)


def test_ota_sources_decode_the_sequence():
    # the B sources, evaluated at every index, give the rows of the sequence
    sources = {line.split()[0]: line.split("V=", 1)[1] for line in ota_sources().splitlines() if line.startswith("B")}
    for index, (sign, mode, level, chop) in enumerate(ota_sequence()):

        def decoded(name):
            return eval(sources[name].replace("v(cfg)", str(float(index))))

        assert decoded("BB0") == (sign + 1) / 2
        assert decoded("BB3") == mode
        assert decoded("BOUT") == pytest.approx(level, abs=1e-12)
        assert decoded("BB1") == chop
    deck = (blocks.DECKS / "ota.sp").read_text()
    assert f"dc vcfg 0 {len(ota_sequence()) - 1} 1 temp 0 50 1" in deck
    assert "wrdata ota_steps.txt v(tc) v(cfg) v(b1) v(out) " in deck


def test_nodesets_from_wrnodev(tmp_path):
    (tmp_path / "start.ic").write_text("* solution\n.ic v(vdd) = 1.14\n.ic v(xbias.gate) = 0.22\n")
    write_nodesets(tmp_path / "start.ic", tmp_path / "start.ns")
    assert (tmp_path / "start.ns").read_text() == ".nodeset v(vdd) = 1.14\n.nodeset v(xbias.gate) = 0.22\n"
    (tmp_path / "empty.ic").write_text("* solution\n")
    with pytest.raises(SimulationError):
        write_nodesets(tmp_path / "empty.ic", tmp_path / "empty.ns")


@pytest.mark.parametrize("worst", [0, 9, 19])
def test_ota_takes_lowest_configuration(tmp_path, worst):
    def gain_of(config, temperature):
        gain = 20000 - 100 * temperature
        return gain * (0.9 if config == worst else 1.0 + 0.01 * config)

    write_ota(tmp_path, gain_of)
    gains, _, _ = read_ota(tmp_path)
    assert gains == pytest.approx(0.9 * (20000 - 100 * TEMPERATURES), rel=1e-6)


@pytest.mark.parametrize("level_mv", [-100, 100])
def test_ota_takes_lowest_gain_over_the_swing(tmp_path, level_mv):
    # the gain falls to 3000 at one end of the swing, in one chopper state only
    chop, level = ota_layout()

    def gain_of(config, temperature):
        return 3000.0 if (round(level[config] * 1e3), chop[config]) == (level_mv, 1) else 12000.0

    write_ota(tmp_path, gain_of)
    gains, _, _ = read_ota(tmp_path)
    assert gains == pytest.approx(np.full(TEMPERATURES.size, 3000.0), rel=1e-6)


def test_ota_gives_offset_of_each_chopper_state(tmp_path):
    # +1.2 mV with CHOP low and -0.9 mV with CHOP high at 0 degC, each drifting by 2 uV/K, and far
    # larger offsets away from balance that must not be taken
    chop, level = ota_layout()

    def offset_of(config, temperature):
        if level[config] != 0:
            return 5e-3
        return (1.2e-3 if chop[config] == 0 else -0.9e-3) + 2e-6 * temperature

    write_ota(tmp_path, lambda config, temperature: 15000.0, offset_of)
    _, low, high = read_ota(tmp_path)
    assert low == pytest.approx(1.2e-3 + 2e-6 * TEMPERATURES, abs=1e-9)
    assert high == pytest.approx(-0.9e-3 + 2e-6 * TEMPERATURES, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_ota_offset_is_the_largest_over_common_mode(tmp_path, order):
    # two balanced configurations a chopper state, with the larger magnitude first or last
    chop, level = ota_layout()
    spread = np.array([-0.4e-3, 0.3e-3])[::order]

    def offset_of(config, temperature):
        return spread[config % 2] * (1 if chop[config] == 0 else -2)

    write_ota(tmp_path, lambda config, temperature: 15000.0, offset_of)
    _, low, high = read_ota(tmp_path)
    assert low == pytest.approx(np.full(TEMPERATURES.size, -0.4e-3), abs=1e-9)
    assert high == pytest.approx(np.full(TEMPERATURES.size, 0.8e-3), abs=1e-9)
    assert np.count_nonzero(level == 0) == 4


def test_signed_largest_keeps_sign_in_both_orders():
    assert signed_largest([[0.1, -0.3, 0.2], [0.3, -0.1, -0.2]]) == pytest.approx([-0.3, 0.3])


def test_ota_refuses_a_jump(tmp_path):
    write_ota(tmp_path, lambda config, temperature: 300 if (config, temperature) == (3, 35) else 15000)
    with pytest.raises(SimulationError, match="35 degC"):
        read_ota(tmp_path)


def test_ota_refuses_a_loop_that_did_not_hold(tmp_path):
    # a gain of 1 at balance, where the inputs stay within the deck's range
    _, level = ota_layout()
    write_ota(tmp_path, lambda config, temperature: 1.0 if level[config] == 0 else 15000.0)
    with pytest.raises(SimulationError, match="did not follow"):
        read_ota(tmp_path)


def test_ota_refuses_a_truncated_table(tmp_path):
    write_ota(tmp_path, lambda config, temperature: 15000.0)
    lines = (tmp_path / "ota_steps.txt").read_text().splitlines()
    (tmp_path / "ota_steps.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SimulationError, match="rows"):
        read_ota(tmp_path)


def test_ota_refuses_a_garbled_line(tmp_path):
    write_ota(tmp_path, lambda config, temperature: 15000.0)
    lines = (tmp_path / "ota_steps.txt").read_text().splitlines()
    lines[1234] = lines[1234].replace("e-0", "x-0", 1)
    (tmp_path / "ota_steps.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="not numeric"):
        read_ota(tmp_path)


def test_ota_refuses_the_old_table_without_levels(tmp_path):
    rows = [row[:2] + row[4:] for row in ota_rows(OTA_SWEPT, lambda config, temperature: 15000.0)]
    write_table(tmp_path / "ota_steps.txt", rows)
    with pytest.raises(SimulationError, match="columns"):
        read_ota(tmp_path)


@pytest.mark.parametrize(
    "column, value, message",
    [(2, 1.0, "chopper states"), (3, 0.05, "output levels"), (4, 0.2, "did not follow|away from its level")],
)
def test_ota_refuses_a_configuration_that_is_not_its_own(tmp_path, column, value, message):
    # the rows of one configuration at every temperature changed
    rows = [list(row) for row in ota_rows(OTA_SWEPT, lambda config, temperature: 15000.0)]
    for row in rows:
        if row[1] in (20, 21):
            row[column] = value
    write_table(tmp_path / "ota_steps.txt", rows)
    with pytest.raises(SimulationError, match=message):
        read_ota(tmp_path)


def test_ota_refuses_an_output_away_from_its_level(tmp_path):
    # both steps of one configuration 40 mV off its level
    rows = [list(row) for row in ota_rows(OTA_SWEPT, lambda config, temperature: 15000.0)]
    for row in rows:
        if row[1] in (20, 21):
            row[4] += 0.04
    write_table(tmp_path / "ota_steps.txt", rows)
    with pytest.raises(SimulationError, match="away from its level"):
        read_ota(tmp_path)


# front end and noise


def test_fe_gives_its_tables(tmp_path):
    write_fe(tmp_path)
    nernst, fe_p, refg, fe_n, coupling = read_fe(tmp_path)
    assert nernst[0] == pytest.approx(-0.07) and nernst[-1] == pytest.approx(0.47)
    assert fe_p.shape == (TEMPERATURES.size, 55) and fe_n.shape == (TEMPERATURES.size, 15)
    assert fe_n[3, 7] == pytest.approx(refg[7] + 0.31)
    assert coupling == 0


def test_fe_refuses_coupled_followers(tmp_path):
    write_fe(tmp_path, coupling=1e-4)
    with pytest.raises(SimulationError, match="other follower"):
        read_fe(tmp_path)


def test_noise_gives_its_spectra(tmp_path):
    frequency = np.logspace(-3, 9, 121)
    write_table(tmp_path / "noise_op.txt", [(t, 0.2, 0.2, 0.5, 0.51) for t in TEMPERATURES])
    with open(tmp_path / "noise_psd.txt", "w") as output:
        for index, _ in enumerate(TEMPERATURES):
            for f in frequency:
                output.write(f" {f:.10e}  {(index + 1) * 1e-12 / f:.10e} \n")
    grid, psd = read_noise(tmp_path, 0.14, 0.26)
    assert grid == pytest.approx(frequency)
    assert psd[2, 30] == pytest.approx(3e-12 / frequency[30])

    lines = (tmp_path / "noise_psd.txt").read_text().splitlines()
    (tmp_path / "noise_psd.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SimulationError, match="whole spectra"):
        read_noise(tmp_path, 0.14, 0.26)


# figures


def test_summary_of_known_figures():
    result = summary(figures())
    assert result["cbg_ratio"] == pytest.approx(4.0)
    assert result["cext_ratio"] == pytest.approx(3.94, abs=1e-12)
    assert result["cint_ratio"] == pytest.approx(8.04, abs=1e-12)
    assert result["ota_gain_db"] == pytest.approx(80.0)
    assert result["ota_offset_max_mv"] == pytest.approx(2.5)
    assert result["dvbe_err_0c_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["fe_offset_max_mv"] == pytest.approx(1.0)


def test_summary_sees_chopped_error_and_sign():
    ideal = blocks.BOLTZMANN_OVER_CHARGE * (TEMPERATURES + 273.15) * math.log(24)
    result = summary(figures(dvbe_chop_low=ideal * 1.02, dvbe_chop_high=ideal * 0.98 - ideal * 0.02))
    assert result["dvbe_err_0c_pct"] == pytest.approx(-1.0)
    assert result["dvbe_err_50c_pct"] == pytest.approx(-1.0)


def test_figures_survive_save_and_load(tmp_path):
    original = figures(seed=3)
    save(original, tmp_path / "blocks.npz")
    loaded = load(tmp_path / "blocks.npz")
    assert loaded.seed == 3 and loaded.corner == "tt" and loaded.vrh == 0.26
    assert loaded.caps == original.caps
    assert np.array_equal(loaded.dac_refg, original.dac_refg)

    save(figures(), tmp_path / "nominal.npz")
    assert load(tmp_path / "nominal.npz").seed is None


def test_load_refuses_incomplete_file(tmp_path):
    save(figures(), tmp_path / "blocks.npz")
    with np.load(tmp_path / "blocks.npz") as stored:
        kept = {name: stored[name] for name in stored.files if name != "fe_n"}
    np.savez(tmp_path / "broken.npz", **kept)
    with pytest.raises(ValueError, match="fe_n"):
        load(tmp_path / "broken.npz")


def test_deck_keeps_title_first():
    text = deck_text("ptat", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("Pirel model figures")
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "/run/cells.spice"'
    assert "set num_threads=1" in text


def test_dac_refuses_a_step_down_in_one_staircase():
    levels = dac_levels(0)
    levels[10], levels[11] = levels[11], levels[10]
    with pytest.raises(SimulationError, match="from code 10 to 11"):
        check_monotonic(levels)
