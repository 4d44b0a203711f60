"""Put freshly characterised cells into an existing Liberty file, leaving every other cell as it was.

`siloop lib --update CELL ...` uses it when only some layouts changed: the cells named are
characterised again and their `cell (...)` groups replace the old ones (or are added); the
header and all other cells are kept byte for byte.  The header must be the one the engine
writes today for the same grid, or the merge is refused.
"""

from __future__ import annotations

import re

from ..errors import SiloopError

_CELL = re.compile(r"^  cell \((\w+)\) \{$", re.M)


def split(text: str) -> tuple[str, dict[str, str]]:
    """(header, {cell: its group text}) of a Liberty file written by liberty_writer."""
    starts = list(_CELL.finditer(text))
    if not starts:
        raise SiloopError("no cell groups in the Liberty file")
    head = text[:starts[0].start()]
    cells = {}
    for k, m in enumerate(starts):
        end = starts[k + 1].start() if k + 1 < len(starts) else text.rstrip().rindex("}")
        cells[m[1]] = text[m.start():end]
    return head, cells


def merge(old: str, new: str, order: list[str]) -> str:
    """`old` with the cells of `new` in place of its own; cells in catalogue `order`."""
    head_old, cells = split(old)
    head_new, fresh = split(new)
    if head_old != head_new:
        raise SiloopError("the Liberty header changed (grid, thresholds or corner): characterise every cell")
    cells.update(fresh)
    unknown = [c for c in cells if c not in order]
    return head_old + "".join(cells[c] for c in order if c in cells) + "".join(cells[c] for c in unknown) + "}\n"
