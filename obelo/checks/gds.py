"""Reading a built GDS for the project's layout checks."""

import gzip
from pathlib import Path

import klayout.db as db

CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def read(path):
    """The layout of a GDS file and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error})") from None
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise LayoutError(f"{path}: garbled GDS ({reason})") from None

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def verdict(check, findings, failed, count):
    """Print a check's last line over count layouts and give its exit code."""
    layouts = f"{count} layout{'s' if count != 1 else ''}"
    if failed:
        print(f"{check}: failed, {failed} of {layouts} could not be judged")
        return 2
    if findings:
        print(f"{check}: {findings} finding{'s' if findings != 1 else ''} in {layouts}")
        return 1
    print(f"{check}: clean, {layouts}")
    return 0
