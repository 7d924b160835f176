"""Trim DAC search on the front end, the DAC and a seeded sensor at pH 7."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirel.logs import SimulationError, check_log, environment_value, read_table  # noqa: E402
from pirel.ratio import incremental_count  # noqa: E402
from pirel.sensor import draw_part  # noqa: E402
from pirel.trim import search_code  # noqa: E402

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CODES = 256
BITS = 8

# Without a mismatch seed the nominal run still needs a part, so it takes seed 0.
DEFAULT_SEED = 0

# ngspice reaches most operating points of this circuit only by gmin stepping, which can end on a false
# point (seen on the trim DAC alone). So the codes that set the result are solved again with a 100 TOhm
# shunt on every node, and a third time by source stepping where those two disagree.
METHODS = {"gmin": "", "source": ".option gminsteps=0", "shunt": ".option rshunt=1e14"}
AGREEMENT = 5e-6
SOURCE_AGREEMENT = 60e-6
MAX_RUNS = 12

# codes of the first coarse look, and the span solved around the estimated null
COARSE = (0, 32, 64, 96, 128, 160, 192, 224, 255)
SPAN = 10

DECK = """Pirel trim search at pH 7
.include "{header}"
.include "{netlist}"
.include "{sensor}"

* supply, bias current and DAC references
VDD vdd 0 {{vdd}}
IBIAS vdd ibias 100n
VRLS vrls 0 0.14
RRL vrls vrl 1k
VRHS vrhs 0 0.26
RRH vrhs vrh 1k

* code inputs
{trim_sources}

* seeded sensor part
XSENSOR eg 0 sensor ph=7 ph0={ph0:.6f} vos={vos:.6f} slope={slope:.8e}

* the blocks under trim
XBIAS vdd 0 ibias vcm ibfe ibptat ibota 0 bias
XDAC vdd 0 vrl vrh t7 t6 t5 t4 t3 t2 t1 t0 refg 0 trim_dac
XFE vdd 0 eg refg ibfe fep fen fe

* other sinks of the bias block, each into a PMOS diode as in its own block
XMDP ibptat ibptat vdd vdd sg13_lv_pmos w=1u l=8u ng=1
XMDO ibota ibota vdd vdd sg13_lv_pmos w=2u l=8u ng=1

* routes between the blocks, beside the front end's own loads on its outputs
XWREFG refg 0 cparasitic c=30f
XWIB ibfe 0 cparasitic c=30f

{options}

.control
set num_threads=1
{steps}
.endc
.end
"""

STEP = """{alters}
op
let code = {code}
let input = v(fep) - v(fen)
wrdata {table} code input
set appendwrite
destroy all
"""


class NeedCode(Exception):
    def __init__(self, code):
        super().__init__(f"code {code} is not simulated")
        self.code = code


class Bench:
    def __init__(self, folder, part, high):
        self.folder = folder
        self.part = part
        self.high = high
        self.runs = 0

    def deck_text(self, codes, options, table):
        sources = []
        for bit in reversed(range(BITS)):
            sources.append(f"VT{bit} t{bit}s 0 0")
            sources.append(f"RT{bit} t{bit}s t{bit} 1k")

        steps = []
        for code in codes:
            alters = "\n".join(
                f"alter vt{bit} dc = {self.high if code >> bit & 1 else 0}" for bit in range(BITS)
            )
            steps.append(STEP.format(alters=alters, code=code, table=table))

        slope, ph0, vos = self.part
        return DECK.format(
            header=environment_value("SIGNOFF_HEADER"),
            netlist=environment_value("SIGNOFF_NETLIST"),
            sensor=ROOT / "benches" / "sensor.spice",
            trim_sources="\n".join(sources),
            ph0=ph0,
            vos=vos,
            slope=slope,
            options=options,
            steps="\n".join(steps),
        )

    def solve(self, codes, method):
        """Converter input at each code, from one ngspice run."""
        codes = sorted(set(codes))
        self.runs += 1
        name = f"trim_{self.runs}_{method}"
        table = self.folder / f"{name}.txt"
        table.unlink(missing_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck_text(codes, METHODS[method], table.name))

        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            done = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT, check=False
            )
        if done.returncode != 0:
            raise SimulationError(f"ngspice exited with {done.returncode}, see {log}")
        check_log(log.read_text(errors="replace"))

        # wrdata gives every vector its own scale column
        rows = read_table(table, 4)
        found = [int(round(code)) for code in rows[:, 1]]
        if found != codes:
            raise SimulationError(f"{table.name}: expected codes {codes}, found {found}")
        return dict(zip(codes, rows[:, 3]))


def estimate_null(inputs):
    codes = np.array(sorted(inputs))
    values = np.array([inputs[code] for code in codes])
    slope, offset = np.polyfit(codes, values, 1)
    return int(np.clip(round(-offset / slope), 0, CODES - 1))


def span(code, width):
    return range(max(0, code - width), min(CODES, code + width + 1))


def confirm(bench, inputs, codes):
    """Solve the codes again by another method, and settle any disagreement with a third."""
    again = bench.solve(codes, "shunt")
    changed = False
    for code in codes:
        first, second = inputs[code], again[code]
        if abs(first - second) <= AGREEMENT:
            continue
        # Source stepping leaves gmin on every node, which moves EG by a few tens of microvolts.
        third = bench.solve([code], "source")[code]
        if abs(second - third) <= SOURCE_AGREEMENT < abs(first - third):
            inputs[code] = again[code]
            changed = True
        elif not abs(first - third) <= SOURCE_AGREEMENT < abs(second - third):
            raise SimulationError(
                f"code {code}: the operating points disagree ({first * 1e3:.4f}, {second * 1e3:.4f} and "
                f"{third * 1e3:.4f} mV)"
            )
    return changed


def main():
    folder = Path(environment_value("SIGNOFF_DIR"))
    seed_text = os.environ.get("SIGNOFF_SEED", "").strip()
    seed = int(seed_text) if seed_text else DEFAULT_SEED
    kelvin = float(environment_value("SIGNOFF_TEMP")) + 273.15
    dvbe = BOLTZMANN_OVER_CHARGE * kelvin * math.log(24)
    bench = Bench(folder, draw_part(seed), float(environment_value("SIGNOFF_VDD")))

    # coarse look, then the codes around the null
    inputs = bench.solve(COARSE, "gmin")
    inputs |= bench.solve(span(estimate_null(inputs), SPAN), "gmin")

    def convert(code, cycles):
        if code not in inputs:
            raise NeedCode(code)
        return incremental_count(inputs[code], 4 * dvbe, cycles)

    confirmed = set()
    while True:
        if bench.runs > MAX_RUNS:
            raise SimulationError(f"the search needed more than {MAX_RUNS} simulations")
        try:
            code = search_code(convert, bits=BITS, decide_cycles=1024, final_cycles=4096)
        except NeedCode as need:
            inputs |= bench.solve(span(need.code, 2), "gmin")
            continue

        # The chosen code and its neighbours set the figure, so they are solved twice.
        decisive = [near for near in span(code, 1) if near not in confirmed]
        if not decisive:
            break
        changed = confirm(bench, inputs, decisive)
        confirmed.update(decisive)
        if not changed:
            break

    print(f"residual_mv = {inputs[code] * 1e3:.4f}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
