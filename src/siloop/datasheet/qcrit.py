"""Critical charge of a cell for its datasheet: `siloop strike`'s campaign at typ, per node.

Each node's value is its worst (smallest) Qcrit over the states it is struck in, the drains that
can collect there and the tau sweep; a node no strike up to the campaign's ceiling upsets has
none. The same campaign runs on the kit cell (extracted from the kit GDS) for the comparison.
"""

from __future__ import annotations

from ..strike import campaign, report

CORNER = "typ"


def cases(cell: str) -> int:
    """How many (node, state, drain) strikes the cell's campaign at typ holds."""
    return len(campaign.plan(cell, CORNER)[0])


def per_node(cell: str, jobs: int | None = None, quiet: bool = True) -> list[dict]:
    rec = campaign.run(cell, CORNER, jobs=jobs, quiet=quiet)
    report.write_json(rec)
    worst: dict[str, dict] = {}
    for r in rec["results"]:
        q = r["qcrit_fC"]
        best = worst.get(r["node"])
        if best is None or (q is not None and (best["qcrit_fC"] is None or q < best["qcrit_fC"])):
            worst[r["node"]] = {"node": r["node"], "state": r["state"], "drain": r["drain"],
                                "qcrit_fC": q, "tau_ps": r["worst_tau_ps"] if q is not None else None}
    return sorted(worst.values(), key=lambda d: (d["qcrit_fC"] is None, d["qcrit_fC"] or 0.0, d["node"]))


def minimum(nodes: list[dict]) -> float | None:
    vals = [n["qcrit_fC"] for n in nodes if n["qcrit_fC"] is not None]
    return min(vals) if vals else None
