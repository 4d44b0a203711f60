"""`siloop strike TARGET`: dispatch to the cell campaign or the divider bench; summary lines (div7
fails, its reports written, when any strike fails the recovery verdict)."""

from __future__ import annotations

from ..errors import SiloopError
from .corners import parse_corners


def run(target: str, corners: str = "typ", nodes: list[str] | None = None, jobs: int | None = None,
        quiet: bool = False, charge: float | None = None) -> list[str]:
    cors = parse_corners(corners)           # bad corner names fail before any work
    if target == "div7":
        from . import divider, recovery
        out, failed = [], []
        for c in cors:
            rec = divider.run(c.name, jobs=jobs, quiet=quiet, charge_fc=charge)
            out.append(divider.summary(rec))
            failed += [f"{c.name} {f}" for f in recovery.failures(rec)]
        if failed:                         # the reports are written; the command fails on them
            print("\n".join(out))
            raise SiloopError(f"div7: {len(failed)} failed term(s) of the recovery verdict, first {failed[0]}")
        return out
    if target == "hardening":
        from . import hardening
        from .divider import DEFAULT_FF
        return [f"wrote {hardening.write(DEFAULT_FF, c.name)[1]}" for c in cors]
    from . import campaign, report
    from .cellsrc import cell_info
    cell_info(target)                      # unknown cell: one-line error before any work
    out = []
    for c in cors:
        rec = campaign.run(target, c.name, nodes, jobs=jobs, quiet=quiet)
        path = report.write_json(rec)
        finite = [r["qcrit_fC"] for r in rec["results"] if r["qcrit_fC"] is not None]
        low = f"min Qcrit {min(finite):.2f} fC" if finite else "no upset"
        out.append(f"{target} {c.name}: {len(rec['results'])} cases, {low}; wrote {path}")
    if not nodes:                          # the committed report only from complete runs
        out.append(f"wrote {report.write_markdown(target)}")
    return out
