"""Wiring capacitance on the pump's pumped nodes in an extracted netlist, split by how the net at
the other end swings, with the load that costs swing judged against limits."""

import argparse
import re
import sys
from decimal import Decimal, DecimalException
from pathlib import Path

PUMPED = re.compile(r"([UD])(\d+)")
CLOCKS = {"U": "CK", "D": "CKB"}
GROUND = "GND"
JUDGED_STAGES = range(1, 4)

SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
# Take a trailing F after a scale as the unit, as in 0.53fF, which older Magic writes. A lone F
# is femto, as in SPICE, so 2.7e-14F is 2.7e-29 farads.
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|[fpnumkgt])f?)?", re.IGNORECASE)

SUMS = ("own clock", "same phase", "GND", "steady", "other clock", "antiphase")
LOAD = ("GND", "steady", "other clock", "antiphase")
COLUMNS = SUMS + ("total", "load")


class Refusal(ValueError):
    pass


def statements(text):
    """Lines with continuations joined and comment lines dropped, as (first line number, text)."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            start, previous = joined[-1]
            joined[-1] = (start, f"{previous} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


def femtofarads(text):
    """The value of a capacitor in fF, kept decimal so that sums compare exactly with a limit."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    mantissa, scale = match.groups()
    try:
        return Decimal(mantissa).scaleb((SCALES[scale.lower()] if scale else 0) + 15)
    except DecimalException:
        return None


def read_cell(path, cell):
    """The nets of the cell and its capacitors as (net, net, fF), all nets in upper case."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise Refusal(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Refusal(f"{path}: cannot read the netlist ({error})") from None

    nets = set()
    capacitors = []
    names = {}
    cells = []
    start = None
    inside = False
    for number, line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        where = f"{path}:{number}"

        # outside the cell
        if not inside:
            if keyword == ".subckt" and len(words) > 1:
                cells.append(words[1])
                if words[1].lower() == cell.lower():
                    if start is not None:
                        raise Refusal(f"{where}: .subckt {cell} is also defined on line {start}")
                    start, inside = number, True
                    nets.update(word.upper() for word in ports(words[2:]))
            continue

        if keyword == ".ends":
            inside = False
            continue

        # devices
        if keyword.startswith("x"):
            positional = ports(words[1:])
            if len(positional) < 2:
                raise Refusal(f"{where}: cannot read device line: {line}")
            nets.update(word.upper() for word in positional[:-1])
            continue

        # wiring capacitors
        if keyword.startswith("c"):
            value = femtofarads(words[3]) if len(words) == 4 else None
            if value is None:
                raise Refusal(f"{where}: cannot read capacitor line, which should read "
                              f"'name net net farads': {line}")
            name, first, second = words[0], words[1].upper(), words[2].upper()
            if name.lower() in names:
                raise Refusal(f"{where}: capacitor {name} is also defined on line {names[name.lower()]}")
            if first == second:
                raise Refusal(f"{where}: capacitor {name} has both ends on {first}")
            names[name.lower()] = number
            nets.update((first, second))
            capacitors.append((first, second, value))
            continue

        raise Refusal(f"{where}: cannot read line inside .subckt {cell}, "
                      f"where only C and X lines are expected: {line}")

    if inside:
        raise Refusal(f"{path}:{start}: .subckt {cell} has no .ends")
    if start is None:
        raise Refusal(f"{path}: there is no .subckt {cell} (subcircuits: {', '.join(cells) or 'none'})")
    return nets, capacitors


def ports(words):
    """The nodes and model of an instance or the ports of a .subckt, which end where parameters begin."""
    positional = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        positional.append(word)
    return positional


def stage(node):
    return int(PUMPED.fullmatch(node)[2])


def pumped_nodes(nets):
    """The pumped nodes in stage order, U before D within a stage."""
    found = [(int(match[2]), match[1] == "D", net) for net in nets if (match := PUMPED.fullmatch(net))]
    return [net for _, _, net in sorted(found)]


def kind(node, other):
    """The column of a capacitor from a pumped node to another net."""
    side = node[0]
    if other == CLOCKS[side]:
        return "own clock"
    if other in CLOCKS.values():
        return "other clock"
    if other == GROUND:
        return "GND"
    match = PUMPED.fullmatch(other)
    if match is None:
        return "steady"
    return "same phase" if match[1] == side else "antiphase"


def loads(nets, capacitors):
    """For each pumped node, the capacitance in fF in each column and the antiphase pumped node with
    the largest coupling, with its coupling."""
    couplings = {node: {} for node in pumped_nodes(nets)}
    for first, second, value in capacitors:
        for node, other in ((first, second), (second, first)):
            if node in couplings:
                couplings[node][other] = couplings[node].get(other, 0) + value

    rows = []
    for node, others in couplings.items():
        sums = dict.fromkeys(SUMS, Decimal(0))
        antiphase = {}
        for other, value in others.items():
            column = kind(node, other)
            sums[column] += value
            if column == "antiphase":
                antiphase[other] = value

        # Leave out the own clock, which adds to the pump capacitor, and the same phase, which
        # moves with the node, since neither costs swing.
        sums["total"] = sum(sums[column] for column in SUMS)
        sums["load"] = sum(sums[column] for column in LOAD)

        largest = max(sorted(antiphase), key=antiphase.get) if antiphase else None
        rows.append((node, sums, largest, antiphase.get(largest, Decimal(0))))
    return rows


def limit(option, text):
    try:
        value = Decimal(text)
    except DecimalException:
        value = None
    if value is None or not value.is_finite() or value <= 0:
        raise Refusal(f"{option} takes a positive number of fF, not '{text}'")
    return value


def figure(value):
    return f"{value.normalize():f}"


def failures(rows, max_load, max_difference):
    """One line for each node above the load limit and each stage whose U and D loads are too far
    apart or cannot be compared, over stages 1 to 3."""
    judged = [(node, sums["load"]) for node, sums, _, _ in rows if stage(node) in JUDGED_STAGES]
    if not judged:
        return [f"No pumped node of stages {JUDGED_STAGES[0]} to {JUDGED_STAGES[-1]} to judge."]

    lines = []
    if max_load is not None:
        for node, load in judged:
            if load > max_load:
                lines.append(f"{node} load {load:.3f} fF is above the limit of {figure(max_load)} fF.")

    if max_difference is not None:
        stages = {}
        for node, load in judged:
            stages.setdefault(stage(node), {})[node[0]] = (node, load)
        for number, sides in sorted(stages.items()):
            if len(sides) == 1:
                [(side, (node, _))] = sides.items()
                missing = f"{'D' if side == 'U' else 'U'}{number}"
                lines.append(f"Stage {number} has {node} but no {missing}, so its U and D loads "
                             f"cannot be compared.")
                continue
            (upper, upper_load), (lower, lower_load) = sides["U"], sides["D"]
            difference = abs(upper_load - lower_load)
            if difference > max_difference:
                lines.append(f"Stage {number} loads of {upper_load:.3f} fF on {upper} and {lower_load:.3f} fF "
                             f"on {lower} differ by {difference:.3f} fF, above the limit of "
                             f"{figure(max_difference)} fF.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 characterise/floorplan/node_capacitance.py",
                                     description="Print the wiring capacitance on each pumped node of an "
                                                 "extracted pump, split by how the net at the other end "
                                                 "swings, and judge the load that costs swing.")
    parser.add_argument("netlist", metavar="EXTRACTED.spice")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--max-load", metavar="FF",
                        help="the largest load in fF allowed on a pumped node of stages 1 to 3")
    parser.add_argument("--max-difference", metavar="FF",
                        help="the largest difference in fF allowed between the U and D loads of a stage")
    options = parser.parse_args(argv)

    try:
        max_load = None if options.max_load is None else limit("--max-load", options.max_load)
        max_difference = (None if options.max_difference is None
                          else limit("--max-difference", options.max_difference))
        nets, capacitors = read_cell(options.netlist, options.cell)
        rows = loads(nets, capacitors)
        if not rows:
            raise Refusal(f"{options.netlist}: .subckt {options.cell} has no pumped node U<k> or D<k>")
    except Refusal as error:
        print(f"node capacitance: {error}", file=sys.stderr)
        return 2

    # table
    print(f"{'node':6}" + "".join(f"{column:>12}" for column in COLUMNS) + "  largest antiphase")
    for node, sums, largest, value in rows:
        coupling = f"{largest} {value:.1f}" if largest else "none"
        print(f"{node:6}" + "".join(f"{sums[column]:12.1f}" for column in COLUMNS) + f"  {coupling}")
    print(f"Wiring capacitance in fF of cell {options.cell} in {options.netlist}, "
          f"load = {' + '.join(LOAD)}.")

    if max_load is None and max_difference is None:
        return 0

    # limits
    lines = failures(rows, max_load, max_difference)
    for line in lines:
        print(line)
    applied = []
    if max_load is not None:
        applied.append(f"load at most {figure(max_load)} fF")
    if max_difference is not None:
        applied.append(f"U to D difference at most {figure(max_difference)} fF")
    verdict = "do not hold" if lines else "hold"
    print(f"Limits {verdict} on stages {JUDGED_STAGES[0]} to {JUDGED_STAGES[-1]} for {' and '.join(applied)}.")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
