"""The body-map check, which holds the body net of every switch in the pumps' schematic netlists to the
table in design/body_map.txt."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..netlist import MOS_KINDS, TERMINALS, NetlistError, read_netlist

MAP = Path("design") / "body_map.txt"
COLUMNS = ("cell", "kind", "stage", "body")
KINDS = tuple(sorted(set(MOS_KINDS.values())))
OTHER_MODELS = tuple(model for model in TERMINALS if model not in MOS_KINDS)
PUMPED = re.compile(r"[UD]([0-9]+)", re.IGNORECASE)
STAGE = re.compile(r"[0-9]+")


class MapError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    kind: str
    stage: int
    body: str
    line: int


def read_map(path):
    """Rows of the body map, keyed by cell in lower case, kind and stage."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MapError(f"{path}: no such map") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MapError(f"{path}: cannot read the map ({error})") from None

    rows = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.partition("#")[0].split()
        if not words:
            continue
        if not rows and [word.lower() for word in words] == list(COLUMNS):
            continue
        if len(words) != len(COLUMNS):
            raise MapError(f"{path}:{number}: {len(words)} columns where the map has {len(COLUMNS)} "
                           f"({' '.join(COLUMNS)})")
        cell, kind, stage, body = words
        if kind.lower() not in KINDS:
            raise MapError(f"{path}:{number}: unknown kind {kind}, not {' or '.join(KINDS)}")
        if not STAGE.fullmatch(stage) or int(stage) < 1:
            raise MapError(f"{path}:{number}: stage {stage} is not a whole number from 1 up")

        row = Row(cell, kind.lower(), int(stage), body, number)
        key = (cell.lower(), row.kind, row.stage)
        if key in rows:
            raise MapError(f"{path}:{number}: {cell} {row.kind} stage {row.stage} is also on line {rows[key].line}")
        rows[key] = row

    if not rows:
        raise MapError(f"{path}: the map has no rows")
    return rows


def stage_of(instance):
    """The stage of a switch from its pumped drain or source, or None and the reason."""
    stages = {}
    for side, label in (("d", "drain"), ("s", "source")):
        net = instance.terminals[side]
        match = PUMPED.fullmatch(net)
        if match:
            stages[label] = (int(match.group(1)), net)

    if not stages:
        return None, (f"has no stage, since neither its drain {instance.terminals['d']} nor its source "
                      f"{instance.terminals['s']} is a pumped node U<k> or D<k>")
    if len({stage for stage, _ in stages.values()}) > 1:
        (drain, drain_net), (source, source_net) = stages["drain"], stages["source"]
        return None, f"has its drain {drain_net} on stage {drain} and its source {source_net} on stage {source}"
    stage, _ = next(iter(stages.values()))
    return stage, None


def refuse_includes(path):
    """Refuse a netlist that pulls in another file, because the reader drops .include lines and would
    leave the devices in that file out of the check."""
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if words and words[0].lower().startswith(".inc"):
            raise NetlistError(f"{line.strip()} may bring in devices that the check cannot see", path, number)


def check(path, rows):
    """Findings for one netlist, whose cell is the file's stem, and the number of switches in it."""
    path = Path(path)
    cell = path.stem
    netlist = read_netlist(path)
    refuse_includes(path)
    subcircuit = netlist.subcircuit(cell)
    wanted = {key: row for key, row in rows.items() if key[0] == cell.lower()}
    if not wanted:
        raise MapError(f"{path}: the map has no rows for {cell}")

    # Stray devices
    findings = [f"{instance.name} (line {instance.line}) lies outside .subckt {cell}" for instance in netlist.top]

    # Switches against their rows
    switches = 0
    matched = set()
    for instance in subcircuit.instances:
        where = f"{instance.name} (line {instance.line})"
        if not instance.is_mos:
            if instance.model not in OTHER_MODELS:
                findings.append(f"{where} is a {instance.model}, which is neither a MOSFET nor a capacitor "
                                "that the check knows")
            continue
        switches += 1

        stage, reason = stage_of(instance)
        if stage is None:
            findings.append(f"{where} {reason}")
            continue
        key = (cell.lower(), instance.kind, stage)
        row = wanted.get(key)
        if row is None:
            findings.append(f"{where} is a stage-{stage} {instance.kind}, and the map has no row for it")
            continue
        matched.add(key)
        body = instance.terminals["b"]
        if body.lower() != row.body.lower():
            findings.append(f"{where} is a stage-{stage} {instance.kind} with its body on {body}, "
                            f"and the map wants {row.body}")

    # Rows without devices
    for key, row in wanted.items():
        if key not in matched:
            findings.append(f"no {row.kind} of stage {row.stage} is in the netlist, and the map has a row for it "
                            f"on line {row.line}")
    return findings, switches


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelo.checks.body_map",
                                     description="Hold the body of every switch in the pumps' netlists to the "
                                                 "body map.")
    parser.add_argument("netlists", metavar="NETLIST", nargs="+")
    parser.add_argument("--map", default=str(MAP))
    options = parser.parse_args(argv)

    try:
        rows = read_map(options.map)
        results = [(Path(path).stem, *check(path, rows)) for path in options.netlists]
    except (MapError, NetlistError) as error:
        print(f"body-map check: {error}", file=sys.stderr)
        return 2

    findings = [f"{cell}: {finding}" for cell, cell_findings, _ in results for finding in cell_findings]
    for finding in findings:
        print(finding)
    if findings:
        print(f"body-map check: {len(findings)} finding{'s' if len(findings) != 1 else ''} "
              f"against {options.map}")
        return 1

    counts = ", ".join(f"{switches} in {cell}" for cell, _, switches in results)
    total = sum(switches for _, _, switches in results)
    print(f"body-map check: {total} switches match {options.map} ({counts})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
