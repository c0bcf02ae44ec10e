"""Wells, junctions and well bipolars of a pump, derived from its schematic netlist and the body map.

The layout draws one well for each kind and body net (obelo.place.wells). An NMOS well is an isolated p-well whose
n-ring and nBuLay sit on the body net, and a PMOS well is an n-well on its body net. Both lie in the substrate on
the guard net. The load switch's NMOS have their bodies on the guard net and sit in the substrate itself. The
benches take the list of junctions for forward bias and the well bipolars from here."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .checks.body_map import MAP, MapError, check, read_map, stage_of
from .netlist import NetlistError, read_netlist
from .pump import GUARD

# Diffusion of the kit's sg13_lv_nmos and sg13_lv_pmos, which compute as and ad from w and ng when the schematic
# gives none
END = 0.34e-6
INNER = 0.38e-6
NARROWEST = 0.15e-6
# pnpMPA's default collector area over its emitter area
COLLECTOR_RATIO = 13.33 / 2


class JunctionError(Exception):
    pass


@dataclass(frozen=True)
class Well:
    kind: str
    body: str
    stages: tuple
    diffusion: dict
    block: str = ""
    inner: tuple = ()

    @property
    def name(self):
        if self.block and self.in_substrate():
            return f"{self.block} nmos in the substrate"
        if self.block:
            return f"{self.block} {self.kind} well on {self.body}"
        stages = "+".join(str(stage) for stage in self.stages)
        return f"stage-{stages} {self.kind} well on {self.body}"

    def in_substrate(self, substrate=GUARD):
        return self.kind == "nmos" and self.body == substrate


@dataclass(frozen=True)
class Junction:
    anode: str
    cathode: str
    name: str


def diffusion(instance):
    """Source and drain area in um2 of a schematic MOS device, as the kit's model computes them."""
    params = instance.params
    multiplier = params.get("m", 1)
    # The kit's model tests as alone, and computes both areas when it is not given
    if params.get("as", 0) > 1e-50:
        return params["as"] * multiplier * 1e12, params.get("ad", 0) * multiplier * 1e12

    fingers = int(params.get("ng", 1))
    finger = max(params["w"] / fingers, NARROWEST)
    if fingers % 2:
        source = drain = finger * (END + (fingers - 1) / 2 * INNER)
    else:
        source = finger * (2 * END + max(0, (fingers - 2) / 2) * INNER)
        drain = finger * INNER / 2 * fingers
    return source * multiplier * 1e12, drain * multiplier * 1e12


def wells(netlist_path, cell=None, map_path=MAP):
    """The wells of a pump with the diffusion area on each net, after the netlist has passed the body-map check.
    The devices of a block such as the load switch form wells of their own. Their inner nets lie between the
    block's supplies, no bench probes them, and they are listed apart from the diffusion that the junctions take."""
    netlist_path = Path(netlist_path)
    cell = cell or netlist_path.stem
    findings, _ = check(netlist_path, read_map(map_path))
    if findings:
        raise JunctionError(f"{netlist_path}: the bodies differ from {map_path}: {findings[0]}")

    subcircuit = read_netlist(netlist_path).flat(cell)
    # a cell that the map holds by its own name, such as the load switch alone, is its own block
    own = cell if any(row.stage == cell for row in read_map(map_path).values()) else ""
    found = []
    for body, instances in subcircuit.by_body().items():
        for kind in ("nmos", "pmos"):
            for block in dict.fromkeys(instance.block or own for instance in instances):
                members = [instance for instance in instances if instance.kind == kind
                           and (instance.block or own) == block]
                if not members:
                    continue
                areas = {}
                for instance in members:
                    source, drain = diffusion(instance)
                    for net, area in ((instance.terminals["s"], source), (instance.terminals["d"], drain)):
                        areas[net] = areas.get(net, 0.0) + area
                inner = tuple(sorted(net for net in areas if "." in net))
                kept = {net: round(area, 4) for net, area in areas.items() if net not in inner}
                stages = () if block else tuple(sorted({stage_of(instance)[0] for instance in members}))
                found.append(Well(kind, body, stages, kept, block, inner))
    return found


def junctions(found, substrate=GUARD):
    """Every body, well and ring junction of the wells, anode on the p side."""
    result = []
    for well in found:
        if well.in_substrate(substrate):
            for net in well.diffusion:
                if net != substrate:
                    result.append(Junction(substrate, net, f"{well.name}, substrate over n+ {net}"))
        elif well.kind == "nmos":
            for net in well.diffusion:
                result.append(Junction(well.body, net, f"{well.name}, p-well over n+ {net}"))
            result.append(Junction(well.body, well.body, f"{well.name}, p-well over its n-ring"))
            result.append(Junction(substrate, well.body, f"{well.name}, substrate under its n-ring and nBuLay"))
        else:
            for net in well.diffusion:
                result.append(Junction(net, well.body, f"{well.name}, p+ {net} over the n-well"))
            result.append(Junction(substrate, well.body, f"{well.name}, substrate under the n-well"))
    return result


def bipolars(cell, ports, found, substrate=GUARD):
    """A subcircuit with the vertical bipolar of each diffusion net of each well, under the pump's own port list.
    An NPN in an isolated well has its collector and base on the body net, and a PNP in an n-well its base on the
    body net and its collector on the substrate. Nets on the body itself carry no junction and get no device, and
    NMOS in the substrate have no buried collector, so they get none either."""
    missing = sorted({net for well in found for net in (well.body, *well.diffusion) if net not in ports}
                     | ({substrate} - set(ports)))
    if missing:
        raise JunctionError(f"{cell} has no port for {', '.join(missing)}, which the well bipolars need")

    lines = [f"* Well bipolars of {cell}, written by python3 -m obelo.junctions from its schematic netlist",
             f".subckt {cell}_wells {' '.join(ports)} beta=20"]
    for well in found:
        if well.in_substrate(substrate):
            continue
        lines.append(f"* {well.name}")
        for net, area in well.diffusion.items():
            if net == well.body:
                continue
            if well.kind == "nmos":
                lines.append(f"xnpn_{well.body}_{net} {well.body} {well.body} {net} well_npn area={area:g} "
                             "beta={beta}")
            else:
                lines.append(f"xpnp_{well.body}_{net} {substrate} {well.body} {net} pnpMPA a={area:g}p "
                             f"ac={area * COLLECTOR_RATIO:.4g}p")
    lines.append(f".ends {cell}_wells")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelo.junctions",
                                     description="List a pump's junctions, or write its well bipolars.")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("--cell")
    parser.add_argument("--map", default=str(MAP))
    parser.add_argument("--bipolars", metavar="FILE", help="write the well bipolars' subcircuit to FILE")
    options = parser.parse_args(argv)

    path = Path(options.netlist)
    cell = options.cell or path.stem
    try:
        found = wells(path, cell, options.map)
        ports = read_netlist(path).subcircuit(cell).ports
    except (JunctionError, MapError, NetlistError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 2

    if options.bipolars:
        try:
            text = bipolars(cell, ports, found)
        except JunctionError as error:
            print(f"junctions: {error}", file=sys.stderr)
            return 2
        Path(options.bipolars).parent.mkdir(parents=True, exist_ok=True)
        Path(options.bipolars).write_text(text)
        return 0

    for junction in junctions(found):
        print(f"{junction.anode:6} {junction.cathode:6} {junction.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
