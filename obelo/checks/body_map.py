"""The body-map check, which holds the body net of every MOS device in the pumps' and the load switch's schematic
netlists to the table in design/body_map.txt."""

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
BLOCK = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MapError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    kind: str
    stage: object
    body: str
    line: int

    @property
    def place(self):
        return f"stage {self.stage}" if isinstance(self.stage, int) else self.stage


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
        if STAGE.fullmatch(stage):
            if int(stage) < 1:
                raise MapError(f"{path}:{number}: stage {stage} is not a whole number from 1 up")
            stage = int(stage)
        elif not BLOCK.fullmatch(stage):
            raise MapError(f"{path}:{number}: stage {stage} is neither a whole number from 1 up nor the name of a block")

        row = Row(cell, kind.lower(), stage, body, number)
        key = (cell.lower(), row.kind, _key(stage))
        if key in rows:
            raise MapError(f"{path}:{number}: {cell} {row.kind} {row.place} is also on line {rows[key].line}")
        rows[key] = row

    if not rows:
        raise MapError(f"{path}: the map has no rows")
    return rows


def _key(stage):
    return stage.lower() if isinstance(stage, str) else stage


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
    """Findings for one netlist, whose cell is the file's stem, and the number of MOS devices in it. A device inside
    a block, such as the load switch, is held to the rows of that block, and a device of the cell itself to the rows
    of the cell's name where the map has such rows, and otherwise to the rows of its stage."""
    path = Path(path)
    cell = path.stem
    netlist = read_netlist(path)
    refuse_includes(path)
    subcircuit = netlist.flat(cell)
    wanted = {key: row for key, row in rows.items() if key[0] == cell.lower()}
    if not wanted:
        raise MapError(f"{path}: the map has no rows for {cell}")

    # Stray devices
    findings = [f"{instance.name} (line {instance.line}) lies outside .subckt {cell}" for instance in netlist.top]

    # Devices against their rows
    devices = 0
    matched = set()
    blocks = {key[2] for key in wanted if isinstance(key[2], str)}
    for instance in subcircuit.instances:
        where = f"{instance.name} (line {instance.line})"
        if not instance.is_mos:
            if instance.model not in OTHER_MODELS:
                findings.append(f"{where} is a {instance.model}, which is neither a MOSFET nor a capacitor "
                                "that the check knows")
            continue
        devices += 1

        block = (instance.block or cell).lower()
        if block in blocks or instance.block:
            place, what = block, f"{instance.block or cell} {instance.kind}"
        else:
            place, reason = stage_of(instance)
            if place is None:
                findings.append(f"{where} {reason}")
                continue
            what = f"stage-{place} {instance.kind}"
        key = (cell.lower(), instance.kind, place)
        row = wanted.get(key)
        if row is None:
            findings.append(f"{where} is a {what}, and the map has no row for it")
            continue
        matched.add(key)
        body = instance.terminals["b"]
        if body.lower() != row.body.lower():
            findings.append(f"{where} is a {what} with its body on {body}, and the map wants {row.body}")

    # Rows without devices
    for key, row in wanted.items():
        if key not in matched:
            findings.append(f"no {row.kind} of {row.place} is in the netlist, and the map has a row for it "
                            f"on line {row.line}")
    return findings, devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelo.checks.body_map",
                                     description="Hold the body of every MOS device in the pumps' and the load "
                                                 "switch's netlists to the body map.")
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

    counts = ", ".join(f"{devices} in {cell}" for cell, _, devices in results)
    total = sum(devices for _, _, devices in results)
    print(f"body-map check: {total} devices match {options.map} ({counts})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
