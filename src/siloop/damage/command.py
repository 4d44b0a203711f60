"""`siloop damage`: the sign-off batch with every damaged copy; writes docs/reports/damage.md
(the whole matrix, on a full run) and fails if any damage survives or any control fails."""

from __future__ import annotations

import time

from siloop.errors import SiloopError

from . import harness, report


def run(cells: str | None = None, quiet: bool = False) -> list[str]:
    from siloop import signoff
    names = [c for c in cells.split(",") if c] if cells else None
    t0 = time.perf_counter()
    s = signoff.run(names, quiet=quiet)
    path = report.write(s) if names is None else None
    bad = harness.survivors(s.outcomes)
    if bad:
        raise SiloopError(f"{len(bad)} damage(s) survived every check or control(s) failed: "
                          + ", ".join(f"{o.target}/{o.damage}" for o in bad[:8]))
    out = [f"{len(s.outcomes)} damage(s) and control(s), every applicable damage caught, every control "
           f"passed ({time.perf_counter() - t0:.0f} s)"]
    if path:
        out.append(f"wrote {path}")
    return out
