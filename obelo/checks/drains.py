"""The drain check, which holds the drain diffusion of each cross-coupled pair in an extracted netlist to the
hand calculation from the pair's finger geometry."""

import argparse
import sys
from collections import defaultdict

from ..kit import KitError, load_kit
from ..netlist import NetlistError, read_netlist
from ..pair import drain_diffusion, find_pairs

# Magic writes areas and perimeters to four digits, and the geometry sits on the 5 nm grid.
TOLERANCE = 0.01


class CheckError(Exception):
    pass


def expected(kit, schematic):
    """Drain area (um2) and perimeter (um) that the pairs of the schematic put on each drain net."""
    specs = [instance.spec() for instance in schematic.instances if instance.is_mos]
    pairs, _ = find_pairs(specs)
    if not pairs:
        raise CheckError(f"{schematic.name}: the schematic has no cross-coupled pair")
    nets = defaultdict(lambda: [0.0, 0.0])
    for spec in pairs:
        area, perimeter = drain_diffusion(kit, spec)
        for net in spec.drains:
            nets[net][0] += area
            nets[net][1] += perimeter
    return pairs, {net: tuple(values) for net, values in nets.items()}


def measured(extracted):
    """Diffusion area (um2) and perimeter (um) on each net of an extracted netlist, drains and sources alike.
    Nets are keyed in lower case, because SPICE names are not case sensitive and Magic writes some in lower case."""
    nets = defaultdict(lambda: [0.0, 0.0])
    for instance in extracted.instances:
        if not instance.is_mos:
            continue
        for side, area_key, perimeter_key in (("d", "ad", "pd"), ("s", "as", "ps")):
            if area_key not in instance.params or perimeter_key not in instance.params:
                raise CheckError(f"{instance.name} (line {instance.line}) has no {area_key} or {perimeter_key}")
            net = instance.terminals[side].lower()
            nets[net][0] += instance.params[area_key] * 1e12
            nets[net][1] += instance.params[perimeter_key] * 1e6
    return {net: tuple(values) for net, values in nets.items()}


def compare(pairs, hand, found):
    """Findings for every drain net off the hand calculation and every pair whose two drains differ."""
    findings = []
    for net, (area, perimeter) in hand.items():
        got_area, got_perimeter = found.get(net.lower(), (0.0, 0.0))
        if abs(got_area - area) > TOLERANCE * area or abs(got_perimeter - perimeter) > TOLERANCE * perimeter:
            findings.append(f"{net}: drain {got_area:.4g} um2 and {got_perimeter:.4g} um, the pairs' fingers give "
                            f"{area:.4g} um2 and {perimeter:.4g} um")
    for spec in pairs:
        a, b = spec.drains
        area_a, perimeter_a = found.get(a.lower(), (0.0, 0.0))
        area_b, perimeter_b = found.get(b.lower(), (0.0, 0.0))
        if abs(area_a - area_b) > TOLERANCE * max(area_a, area_b) or \
                abs(perimeter_a - perimeter_b) > TOLERANCE * max(perimeter_a, perimeter_b):
            findings.append(f"{spec.names[0]}/{spec.names[1]}: drain {a} has {area_a:.4g} um2 and {perimeter_a:.4g} um,"
                            f" drain {b} has {area_b:.4g} um2 and {perimeter_b:.4g} um")
    return findings


def check(kit, schematic_path, extracted_path, cell):
    schematic = read_netlist(schematic_path).subcircuit(cell)
    extracted = read_netlist(extracted_path).subcircuit(cell)
    pairs, hand = expected(kit, schematic)
    found = measured(extracted)
    return pairs, hand, found, compare(pairs, hand, found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelo.checks.drains",
                                     description="Hold each cross-coupled pair's drains to its finger geometry.")
    parser.add_argument("schematic", metavar="SCHEMATIC.spice")
    parser.add_argument("extracted", metavar="EXTRACTED.spice")
    parser.add_argument("--cell", required=True)
    options = parser.parse_args(argv)

    try:
        kit = load_kit()
        pairs, hand, found, findings = check(kit, options.schematic, options.extracted, options.cell)
    except (KitError, NetlistError, CheckError, OSError) as error:
        print(f"drain check: {error}", file=sys.stderr)
        return 2

    for net in sorted(hand):
        area, perimeter = found.get(net.lower(), (0.0, 0.0))
        print(f"{options.cell}: {net} drain {area:.4g} um2 {perimeter:.4g} um, "
              f"hand {hand[net][0]:.4g} um2 {hand[net][1]:.4g} um")
    for finding in findings:
        print(f"{options.cell}: {finding}")
    if findings:
        print(f"drain check: {len(findings)} finding{'s' if len(findings) != 1 else ''} in {options.cell}")
        return 1
    print(f"drain check: {len(pairs)} pair{'s' if len(pairs) != 1 else ''} of {options.cell} match their fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
