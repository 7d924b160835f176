import itertools
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from pirel.logs import check_log, read_figures

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.14
PHASES = {"phi1": (1, 0), "gap": (0, 0), "phi2": (0, 1)}
DRIVES = ("SBGS", "SBGX", "SBGH", "SEX", "SEXH", "REFB", "CHOPDB")
COMPLEMENTED = ("SBGS", "SBGX", "SBGH")


def expected(p1, p2, bs, ref, chop):
    """Switch drives as the integrator's phase table asks for them."""
    return {
        "SBGS": p1 and ref or p2 and not ref and bs,
        "SBGX": p2 and not ref and not bs,
        "SBGH": p1 and not ref or p2 and ref,
        "SEX": p2 and bs,
        "SEXH": p1 or p2 and not bs,
        "REFB": not ref,
        "CHOPDB": not chop,
    }


STATES = [
    (name, p1, p2, bs, ref, chop)
    for (name, (p1, p2)), bs, ref, chop in itertools.product(PHASES.items(), (0, 1), (0, 1), (0, 1))
]


def deck():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [
        "Switch logic truth table",
        f".lib {kit}/cornerMOSlv.lib mos_ss",
        f".lib {kit}/cornerCAP.lib cap_typ",
        f".include {ROOT}/ip/swlogic.spice",
        f"VDD VDD 0 {SUPPLY}",
    ]
    for name in ("P1", "P1B", "P2", "P2B", "BS", "BSB", "REF", "CHOP"):
        lines.append(f"V{name} {name} 0 0")
    lines += [
        "XSW VDD 0 P1 P1B P2 P2B BS BSB REF CHOP SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXH REFB CHOPDB swlogic",
        ".temp 0",
        ".control",
    ]
    for index, (_, p1, p2, bs, ref, chop) in enumerate(STATES):
        for name, level in (("P1", p1), ("P2", p2), ("BS", bs), ("REF", ref), ("CHOP", chop)):
            lines.append(f"alter V{name} dc = {level * SUPPLY}")
        for name, level in (("P1", p1), ("P2", p2), ("BS", bs)):
            lines.append(f"alter V{name}B dc = {(1 - level) * SUPPLY}")
        lines.append("op")
        for drive in DRIVES:
            lines.append(f"let s{index}_{drive.lower()} = v({drive})")
            lines.append(f'echo "s{index}_{drive.lower()} = $&s{index}_{drive.lower()}"')
            if drive in COMPLEMENTED:
                lines.append(f"let c{index}_{drive.lower()} = v({drive}B)")
                lines.append(f'echo "c{index}_{drive.lower()} = $&c{index}_{drive.lower()}"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))


def test_switch_drives_follow_the_phase_table(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / ".spiceinit").write_text(spiceinit())
    (tmp_path / "swlogic.sp").write_text(deck())
    run = subprocess.run(
        ["ngspice", "-b", "swlogic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
        env={**os.environ, "HOME": str(tmp_path)},
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    check_log(log)
    figures = read_figures(log)

    # slow corner, low supply and cold, where the logic levels are weakest
    for index, (name, p1, p2, bs, ref, chop) in enumerate(STATES):
        for drive, level in expected(p1, p2, bs, ref, chop).items():
            value = figures[f"s{index}_{drive.lower()}"]
            state = f"{drive} in {name}, BS {bs}, REF_SEL {ref}, CHOP {chop}"
            assert value == pytest.approx(SUPPLY if level else 0.0, abs=0.05), state
            complement = figures.get(f"c{index}_{drive.lower()}")
            if complement is not None:
                assert complement == pytest.approx(0.0 if level else SUPPLY, abs=0.05), state
