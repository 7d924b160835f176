"""Agreement bench: the convert deck at pH 4 through the sign-off's netlists, and the model on the same part."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirel.blocks import run_blocks, save  # noqa: E402
from pirel.conversion import run_figures  # noqa: E402
from pirel.logs import SimulationError, check_run, environment_value, read_figures  # noqa: E402
from pirel.model import conversion_count  # noqa: E402
from pirel.sensor import NOMINAL  # noqa: E402

PH = 4
MODE = 0
CYCLES = 128
CODE = 128


def deck_text():
    body = (ROOT / "benches" / "convert.sp").read_text()
    title, _, rest = body.partition("\n")
    rest = rest.replace("$ROOT", str(ROOT))

    # the sign-off's models and netlists first, and the agreement bench's pH last so that it wins
    return "\n".join(
        [
            title,
            f'.include "{environment_value("SIGNOFF_HEADER")}"',
            f'.include "{environment_value("SIGNOFF_NETLIST")}"',
            # ngspice waits on the cosimulator after the control block unless told to quit
            re.sub(r"(?m)^\.endc\s*$", "quit\n.endc", re.sub(r"(?m)^\.end\s*$", "", rest)),
            f".param ph={PH} mode={MODE}",
            ".end",
            "",
        ]
    )


def main():
    folder = Path(environment_value("SIGNOFF_DIR"))

    # model of the same part from its own block runs
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    figures = run_blocks(
        blocks,
        environment_value("SIGNOFF_HEADER"),
        environment_value("SIGNOFF_NETLIST"),
        environment_value("SIGNOFF_CORNER"),
        environment_value("SIGNOFF_PROCESS"),
        float(environment_value("SIGNOFF_VDD")),
        None,
    )
    save(figures, folder / "blocks.npz")
    temp_c = float(environment_value("SIGNOFF_TEMP"))
    model_count = conversion_count(figures, NOMINAL, MODE, temp_c, CYCLES, ph=PH, code=CODE)

    # transistors
    deck = folder / "agree.sp"
    deck.write_text(deck_text())
    log = folder / "agree.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    try:
        check_run(text, done.returncode)
    except SimulationError as error:
        raise SimulationError(f"{error}, see {log}") from None

    figures = read_figures(text)
    for name in ("code_err", "count", "vin_mv"):
        if name not in figures:
            raise SimulationError(f"the convert deck printed no {name}, see {log}")
        print(f"{name} = {figures[name]:.6g}")
    for name, value in run_figures(folder, log.name, deck.name).items():
        print(f"{name} = {value:.6g}")
    print(f"model_count = {model_count}")
    print(f"count_diff = {model_count - int(round(figures['count']))}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
