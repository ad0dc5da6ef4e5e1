import sys
import traceback
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read failed"
        raise CheckError(f"{path}: unreadable GDS: {reason}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flattened(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(nm, dbu_um, where, what):
    units = nm / (dbu_um * 1000.0)
    if abs(units - round(units)) > 1e-6:
        raise CheckError(f"{where}: database unit {dbu_um} um does not divide {what}")
    return int(round(units))


def check_each(title, items, check, path_of=str):
    """Run check on every item; the worst status wins, and an error or a crash is 2."""
    status = 0
    for item in items:
        try:
            status = max(status, check(item))
        except CheckError as error:
            print(f"{title} error: {error}", file=sys.stderr)
            status = 2
        except Exception:
            traceback.print_exc()
            print(f"{title} error: {path_of(item)}: the check crashed", file=sys.stderr)
            status = 2
    return status
