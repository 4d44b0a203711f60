"""`siloop damage`: run the damage matrix, write docs/reports/damage.md, fail if any damage survives."""

from __future__ import annotations

import time

from siloop.errors import SiloopError

from . import harness, report


def run(cells: str | None = None, jobs: int | None = None, quiet: bool = False) -> list[str]:
    names = [c for c in cells.split(",") if c] if cells else None
    t0 = time.perf_counter()
    results = harness.run(harness.jobs(names, extras=names is None), workers=jobs, quiet=quiet)
    path = report.write(results) if names is None else None
    surv = harness.survivors(results)
    if surv:
        raise SiloopError(f"{len(surv)} damage(s) survived every check: "
                          + ", ".join(f"{o.target}/{o.damage}" for o in surv[:8]))
    out = [f"{len(results)} damage(s), every applicable one caught ({time.perf_counter() - t0:.0f} s)"]
    if path:
        out.append(f"wrote {path}")
    return out
