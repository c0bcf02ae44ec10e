"""Wiring capacitance on the pump's pumped nodes in an extracted netlist, split by how the net at
the other end swings."""

import argparse
import math
import re
import sys
from decimal import Decimal
from pathlib import Path

PUMPED = re.compile(r"([UD])(\d+)")
CLOCK_PHASES = {"CK": "U", "CKB": "D"}
GROUND = "GND"

SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
# Take a trailing F after a scale as the unit, as in 0.53fF, which older Magic writes. A lone F
# is femto, as in SPICE, so 2.7e-14F is 2.7e-29 farads.
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|[fpnumkgt])f?)?", re.IGNORECASE)

FEMTO = 1e15


class NetlistError(ValueError):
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


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    mantissa, scale = match.groups()
    value = float(Decimal(mantissa).scaleb(SCALES[scale.lower()] if scale else 0))
    return value if math.isfinite(value) else None


def read_cell(path, cell):
    """The nets of the cell and its capacitors as (net, net, farads), all nets in upper case."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from None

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
                        raise NetlistError(f"{where}: .subckt {cell} is also defined on line {start}")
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
                raise NetlistError(f"{where}: cannot read device line: {line}")
            nets.update(word.upper() for word in positional[:-1])
            continue

        # wiring capacitors
        if keyword.startswith("c"):
            value = farads(words[3]) if len(words) == 4 else None
            if value is None:
                raise NetlistError(f"{where}: cannot read capacitor line, which should read "
                                   f"'name net net farads': {line}")
            name, first, second = words[0], words[1].upper(), words[2].upper()
            if name.lower() in names:
                raise NetlistError(f"{where}: capacitor {name} is also defined on line {names[name.lower()]}")
            if first == second:
                raise NetlistError(f"{where}: capacitor {name} has both ends on {first}")
            names[name.lower()] = number
            nets.update((first, second))
            capacitors.append((first, second, value))
            continue

        raise NetlistError(f"{where}: cannot read line inside .subckt {cell}, "
                           f"where only C and X lines are expected: {line}")

    if inside:
        raise NetlistError(f"{path}:{start}: .subckt {cell} has no .ends")
    if start is None:
        raise NetlistError(f"{path}: there is no .subckt {cell} (subcircuits: {', '.join(cells) or 'none'})")
    return nets, capacitors


def ports(words):
    """The nodes and model of an instance or the ports of a .subckt, which end where parameters begin."""
    positional = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        positional.append(word)
    return positional


def phase(net):
    """'U' for a net that swings with CK, 'D' for one that swings with CKB, None for any other."""
    if net in CLOCK_PHASES:
        return CLOCK_PHASES[net]
    match = PUMPED.fullmatch(net)
    return match[1] if match else None


def pumped_nodes(nets):
    """The pumped nodes in stage order, U before D within a stage."""
    found = [(int(match[2]), match[1] == "D", net) for net in nets if (match := PUMPED.fullmatch(net))]
    return [net for _, _, net in sorted(found)]


def loads(nets, capacitors):
    """For each pumped node, the capacitance in fF to each class of net, its total and charge-sharing
    load, and the antiphase net with the largest coupling."""
    couplings = {node: {} for node in pumped_nodes(nets)}
    for first, second, value in capacitors:
        for node, other in ((first, second), (second, first)):
            if node in couplings:
                couplings[node][other] = couplings[node].get(other, 0.0) + value * FEMTO

    rows = []
    for node, others in couplings.items():
        sums = {"in phase": 0.0, "antiphase": 0.0, "GND": 0.0, "steady": 0.0}
        antiphase = {}
        for other, value in others.items():
            if other == GROUND:
                sums["GND"] += value
            elif phase(other) is None:
                sums["steady"] += value
            elif phase(other) == phase(node):
                sums["in phase"] += value
            else:
                sums["antiphase"] += value
                antiphase[other] = value

        sums["total"] = sum(sums.values())
        # A capacitor to an antiphase net carries twice the swing, one to an in-phase net none.
        sums["load"] = sums["steady"] + sums["GND"] + 2 * sums["antiphase"]
        largest = max(sorted(antiphase), key=antiphase.get) if antiphase else None
        rows.append((node, sums, largest, antiphase.get(largest, 0.0)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 characterise/floorplan/node_capacitance.py",
                                     description="Print the wiring capacitance on each pumped node of an "
                                                 "extracted pump, split by the phase of the other end.")
    parser.add_argument("netlist", metavar="EXTRACTED.spice")
    parser.add_argument("--cell", required=True)
    options = parser.parse_args(argv)

    try:
        nets, capacitors = read_cell(options.netlist, options.cell)
        rows = loads(nets, capacitors)
        if not rows:
            raise NetlistError(f"{options.netlist}: .subckt {options.cell} has no pumped node U<k> or D<k>")
    except NetlistError as error:
        print(f"node capacitance: {error}", file=sys.stderr)
        return 2

    columns = ("in phase", "antiphase", "GND", "steady", "total", "load")
    print(f"{'node':6}" + "".join(f"{column:>11}" for column in columns) + "  largest antiphase")
    for node, sums, largest, value in rows:
        coupling = f"{largest} {value:.1f}" if largest else "none"
        print(f"{node:6}" + "".join(f"{sums[column]:11.1f}" for column in columns) + f"  {coupling}")
    print(f"Wiring capacitance in fF of cell {options.cell} in {options.netlist}, "
          f"load = steady + GND + 2 x antiphase.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
