"""Strike results on disk: build/strike/CELL/<corner>.json and docs/reports/strike/CELL.md.

The json holds every job (per tau brackets, simulations); the committed markdown is short: per
corner one table of node, state, polarity, worst Qcrit and its LET equivalent (collection depth
from siloop.strike.let). Both are written atomically; the markdown from every corner json present.
"""

from __future__ import annotations

import json
from pathlib import Path

from ..build import REPO
from ..fsio import write_atomic
from ..reportstamp import stamp
from .corners import CORNERS
from .keys import cell_report
from .let import DEPTH_UM, FC_PER_UM_PER_LET, let_of
from .netlist import STRIKE_DIR
from .pulse import TAU_FALL, TAU_RISE
from .qcrit import Q_MAX

DOCS = REPO / "docs" / "reports" / "strike"


def json_path(cell: str, corner: str, partial: bool = False) -> Path:
    """The corner's json; a run restricted with --node goes to <corner>.nodes.json instead."""
    return STRIKE_DIR / cell / (f"{corner}.nodes.json" if partial else f"{corner}.json")


def write_json(rec: dict) -> Path:
    clean = dict(rec)
    clean["results"] = [{k: v for k, v in r.items() if k != "cached"} for r in rec["results"]]
    partial = rec["nodes_selected"] != "all"
    return write_atomic(json_path(rec["cell"], rec["corner"], partial), json.dumps(clean, indent=1) + "\n")


def load(cell: str, corner: str) -> dict | None:
    p = json_path(cell, corner)
    return json.loads(p.read_text()) if p.is_file() else None


def _fmt(q: float | None) -> str:
    return f"> {Q_MAX * 1e15:g}" if q is None else f"{q:.1f}"


def markdown(cell: str, recs: dict[str, dict] | None = None) -> str:
    """The report of `cell` from its corner records (default: every corner json in build/strike),
    stamped with the command that makes it and the key over the records' keys."""
    if recs is None:
        recs = {c: r for c in CORNERS if (r := load(cell, c)) is not None}
    ps = lambda v: ", ".join(f"{x * 1e12:g}" for x in v)  # noqa: E731
    lines = [f"# Critical charge of {cell}", "",
             "Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on "
             "each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, "
             f"node at 0); tau_rise in {{{ps(TAU_RISE)}}} ps, tau_fall in {{{ps(TAU_FALL)}}} ps, the "
             "worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. "
             "Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the "
             "pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent "
             f"at a {DEPTH_UM:g} um collection depth ({FC_PER_UM_PER_LET} fC/um per MeV cm2/mg). "
             f"`> {Q_MAX * 1e15:g}` means no upset at {Q_MAX * 1e15:g} fC.", ""]
    for cor in CORNERS.values():
        rec = recs.get(cor.name)
        if rec is None:
            continue
        rs = [r for r in rec["results"] if not r.get("c_add_fF")]
        lines += [f"## {cor.name} ({cor.mos}, {cor.vdd:g} V, {cor.temp:g} C)", "",
                  "| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |",
                  "|---|---|---|---|---|---|"]
        for r in sorted(rs, key=lambda r: (r["qcrit_fC"] is None, r["qcrit_fC"] or 0)):
            let = let_of(r["qcrit_fC"])
            lines.append(f"| {r['node']} | {r['state']} | {r['drain']} | {_fmt(r['qcrit_fC'])} | "
                         f"{r['worst_tau_ps'] or '-'} | {'-' if let is None else f'{let:.2f}'} |")
        finite = [r["qcrit_fC"] for r in rs if r["qcrit_fC"] is not None]
        lines += ["", f"Minimum {min(finite):.1f} fC over {len(rs)} (node, state, drain) cases; "
                  f"{len(rs) - len(finite)} not sensitive." if finite else
                  f"No upset up to {Q_MAX * 1e15:g} fC in {len(rs)} cases.", ""]
    done = [c for c in CORNERS if c in recs]
    key = cell_report({c: recs[c].get("key") for c in done})
    return stamp("\n".join(lines), f"siloop strike {cell} --corner {','.join(done)}", key)


def write_markdown(cell: str) -> Path:
    return write_atomic(DOCS / f"{cell}.md", markdown(cell))
