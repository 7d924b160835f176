from pathlib import Path

import pytest

from pirel.logs import SimulationError
from pirel.netlist import count_devices

CASES = Path(__file__).resolve().parent / "cases"


def test_devices_through_subcircuits_and_includes():
    assert count_devices(CASES / "devices.sp") == 7


def test_one_model_alone():
    assert count_devices(CASES / "devices.sp", models=("sg13_lv_pmos",)) == 3


def test_broken_netlists(tmp_path):
    deck = tmp_path / "deck.sp"

    deck.write_text("t\n.subckt a X\nXM X X 0 0 sg13_lv_nmos\n.end\n")
    with pytest.raises(SimulationError, match="never closed"):
        count_devices(deck)

    deck.write_text("t\n.subckt a X\n.ends\n.subckt a X\n.ends\n.end\n")
    with pytest.raises(SimulationError, match="twice"):
        count_devices(deck)

    deck.write_text("t\n.include missing.spice\n.end\n")
    with pytest.raises(SimulationError, match="no netlist"):
        count_devices(deck)

    deck.write_text("t\n.subckt a X\nX1 X a\n.ends\nX0 N a\n.end\n")
    with pytest.raises(SimulationError, match="instantiates itself"):
        count_devices(deck)
