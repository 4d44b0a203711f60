"""The committed record of the engine on the kit's cells: `siloop kitcompare` runs `kit_compare.run_kit`
and writes docs/reports/lib_vs_kit.json (what the tests judge) and docs/reports/lib_vs_kit.md (that
record rendered, with a stamp line: the command, date, tree, input key and digest).

The input key holds what decides the numbers: each kit cell's characterisation key
(`characterise.Task.key`: its Magic extraction from the kit GDS, its function, the corner, the
thresholds and grids read from the kit Liberty, and the engine's simulation sources), the kit's typ
Liberty the errors are taken against, and the sources of this comparison (`kit_compare` and the
modules it imports). CI recomputes the key instead of running the engine on the kit's cells again
(about 1,350 CPU-s, most of it sg13g2_dfrbpq_1's setup and hold): a change of any input fails the
test until the record is made again.

Each error is kept to six significant digits; the markdown is rendered from the record as stored,
so the two always agree.
"""

from __future__ import annotations

import hashlib
import json
from pathlib import Path

from .. import reportstamp, srcdeps
from ..errors import SiloopError
from ..fsio import write_atomic
from .corners import CORNERS
from .kit_compare import KIT_CELLS, report, run_kit, tasks
from .thresholds import kit_liberty_path

REPO = Path(__file__).resolve().parents[3]
DATA = REPO / "docs" / "reports" / "lib_vs_kit.json"
REPORT = REPO / "docs" / "reports" / "lib_vs_kit.md"
COMMAND = "siloop kitcompare"
# the sources' walk stops where a product is held by the tasks' keys instead (the extracted netlist's
# digest, the cell's function) or changes no number (errors, atomic writes, pool size)
STOP = frozenset({"siloop.build", "siloop.charlib.netlist", "siloop.verify.extract", "siloop.verify.rcmerge",
                  "siloop.verify.simnet", "siloop.cells", "siloop.kit", "siloop.template",
                  "siloop.errors", "siloop.fsio", "siloop.cores"})


def key(cells=KIT_CELLS) -> str:
    """The input key of the record (see the module docstring)."""
    h = hashlib.sha256()
    for t in tasks(cells):
        h.update(f"{t.model.name} {t.key()}\n".encode())
    h.update(Path(kit_liberty_path(CORNERS["typ"].kit_lib)).read_bytes())
    h.update(srcdeps.digest(("siloop.charlib.kit_compare", "siloop.charlib.kit_record"), STOP).encode())
    return h.hexdigest()[:16]


def _six(values) -> list[float]:
    return [float(f"{float(v):.6g}") for v in values]


def record(results: dict[str, dict]) -> dict[str, dict]:
    """{cell: what the tests judge} from `run_kit`'s results."""
    out = {}
    for name, r in results.items():
        rec = r["record"]
        disable = [a for a in rec["arcs"] if a["type"] == "three_state_disable"]
        out[name] = {
            "errors": {q: _six(e) for q, e in r["errors"].items()},
            "simulations": rec.get("simulations"),
            "inputs": list(rec["inputs"]),
            "pin_caps": {p: {d: float(f"{c[d][0]:.6g}") for d in ("rise", "fall")} for p, c in rec["pin_caps"].items()},
            "arcs": sorted({(a["pin"], a["out"], a["type"]) for a in rec["arcs"]}),
            "constraints": {k: sorted(v) for k, v in rec.get("constraints", {}).items()},
            "clock_pins": list(rec.get("clock_pins", [])),
            "clocked_on": (rec.get("ff") or {}).get("clocked_on"),
            "disable_cell_rise": [_six(v for row in a["tables"]["cell_rise"] for v in row) for a in disable],
        }
    return out


def render(data: dict) -> str:
    """The markdown report of a stored record (no stamp line)."""
    cells = data["cells"]
    order = [n for n in KIT_CELLS if n in cells] + sorted(set(cells) - set(KIT_CELLS))
    return report({n: {"errors": cells[n]["errors"], "record": {"simulations": cells[n]["simulations"]}}
                   for n in order})


def write(jobs: int | None = None, quiet: bool = True) -> tuple[Path, Path]:
    """Run the engine on the kit's cells and write the record and its report (each whole or not at all)."""
    k = key()
    data = {"key": k, "cells": record(run_kit(KIT_CELLS, jobs=jobs, quiet=quiet))}
    text = json.dumps(data, indent=1, sort_keys=True) + "\n"
    write_atomic(DATA, text)
    write_atomic(REPORT, reportstamp.stamp(render(json.loads(text)), COMMAND, k))
    return DATA, REPORT


def load(path: Path = DATA) -> dict:
    """The stored record; an unreadable one is a one-line error."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise SiloopError(f"{path}: not a record of `{COMMAND}` ({exc})") from None
    if not isinstance(data, dict) or not isinstance(data.get("key"), str) or not isinstance(data.get("cells"), dict):
        raise SiloopError(f"{path}: not a record of `{COMMAND}` (no key or no cells)")
    return data
