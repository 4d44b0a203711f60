"""`siloop datasheet CELL|all`: measure, strike, draw, then write the datasheets and the index.

Writes build/datasheet/CELL.json (the record), docs/datasheets/data/CELL.json (its committed
copy), docs/datasheets/CELL.md and docs/datasheets/README.md (the index over every record in
docs/datasheets/data/). A cell's files are written once all its numbers are measured, each
atomically, so a failure leaves that cell's previous datasheet as it was; the index is rewritten
from every record present at the end.
"""

from __future__ import annotations

import json
import sys

from .. import cells as cellmod
from ..build import REPO, build
from ..fsio import write_atomic
from . import collect, picture, point, qcrit, render
from .pairs import characterised

DOCS = REPO / "docs" / "datasheets"
DATA = DOCS / "data"


def _say(quiet: bool, text: str) -> None:
    if not quiet:
        print(text, file=sys.stderr)


def run(target: str, jobs: int | None = None, quiet: bool = False, budget: int | None = None) -> list[str]:
    """`budget`: a cell (or its kit cell) whose strike campaign has more cases than this gets its
    critical charge marked pending, with the case count, instead of measured (default: no limit)."""
    names = list(cellmod.catalogue()) if target == "all" else [cellmod.get(target).name]
    build("all", jobs=jobs, quiet=True)
    specs = {n: cellmod.get(n) for n in names}
    pairs = [(n, s.kit_ref) for n, s in specs.items() if characterised(s)]
    _say(quiet, f"datasheet: engine at slew {point.SLEW * 1e12:g} ps, load {point.LOAD * 1e15:g} fF "
                f"({len(pairs)} cell pairs x {len(point.CORNER_NAMES)} corners)")
    engine = point.measure(pairs, jobs=jobs, quiet=quiet) if pairs else {}
    out = []
    # fewest inputs first: the cells with many input states (long strike campaigns) come last
    for k, (n, s) in enumerate(sorted(specs.items(), key=lambda kv: len(kv[1].inputs)), 1):
        strikes = {}
        if characterised(s):
            cases = {cell: qcrit.cases(cell) for cell in (n, s.kit_ref)}
            if budget is not None and max(cases.values()) > budget:
                _say(quiet, f"datasheet: [{k}/{len(specs)}] {n}: strike campaigns of {cases} cases "
                            f"exceed the budget {budget}: critical charge pending")
                strikes = {"pending": cases}
            else:
                for cell in (n, s.kit_ref):
                    _say(quiet, f"datasheet: [{k}/{len(specs)}] strike {cell}")
                    strikes[cell] = qcrit.per_node(cell, jobs=jobs, quiet=quiet)
        png = picture.render(n)
        rec = collect.record(n, engine if characterised(s) else None, strikes.get(n), strikes.get(s.kit_ref),
                             picture.publish(png), pending=strikes.get("pending"))
        text = json.dumps(rec, indent=1, sort_keys=True) + "\n"
        write_atomic(point.ROOT / f"{n}.json", text)
        write_atomic(DATA / f"{n}.json", text)
        # rendered from the record as committed (keys sorted), so the page is its json rendered
        out.append(f"wrote {write_atomic(DOCS / f'{n}.md', render.datasheet(json.loads(text)))}")
    order = list(cellmod.catalogue())
    all_recs = [json.loads((DATA / f"{n}.json").read_text()) for n in order if (DATA / f"{n}.json").is_file()]
    out.append(f"wrote {write_atomic(DOCS / 'README.md', render.index(all_recs))}")
    return out
