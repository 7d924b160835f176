"""Device counts of a SPICE netlist, through its subcircuits and includes."""

from collections import Counter
from pathlib import Path

from pirel.logs import SimulationError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _lines(path, seen):
    """Logical lines of a netlist with its .include files in place and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no netlist at {path}")
    if path.resolve() in seen:
        raise SimulationError(f"{path} includes itself")
    seen = seen | {path.resolve()}

    joined = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = line.split(None, 1)[1].strip().strip("\"'")
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            yield from _lines(target, seen)
        else:
            yield line


def _cell(words):
    """The subcircuit or model an X instance names: its last word before the first parameter."""
    names = []
    for word in words[1:]:
        if "=" in word:
            break
        names.append(word)
    if len(names) < 2:
        raise SimulationError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def count_devices(path, models=MOS_MODELS):
    """Instances of the given models in the circuit that a netlist elaborates.

    Definitions of the models themselves (the kit's libraries) are not followed, so each model is a leaf.
    A subcircuit defined twice, or a control block left open, makes the netlist unreadable.
    """
    models = {model.lower() for model in models}
    bodies = {}
    top = []
    current = None
    in_control = False

    for line in _lines(path, frozenset()):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".subckt":
            if current is not None:
                raise SimulationError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1].lower()
            if current in bodies:
                raise SimulationError(f"subcircuit {words[1]} is defined twice")
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise SimulationError(".ends outside a subcircuit")
            current = None
        elif keyword[0] == "x":
            (top if current is None else bodies[current]).append(_cell(words))

    if current is not None:
        raise SimulationError(f"subcircuit {current} is never closed")
    if in_control:
        raise SimulationError("a control block is never closed")

    totals = {}

    def expand(name, stack):
        if name in models:
            return Counter({name: 1})
        if name not in bodies:
            return Counter()
        if name in stack:
            raise SimulationError(f"subcircuit {name} instantiates itself")
        if name not in totals:
            count = Counter()
            for child in bodies[name]:
                count += expand(child, stack | {name})
            totals[name] = count
        return totals[name]

    count = Counter()
    for name in top:
        count += expand(name, frozenset())
    return sum(count.values())

