"""`siloop strike hardening`: the strike numbers behind each entry of rules/hardening.toml.

Reference charge: Qs, the smallest finite Qcrit of the flip-flop's nodes (its weakest storage
node) from its strike campaign at the corner (``divider.DEFAULT_FF``: sl_dff_1). Each
entry is evaluated with the collection model (siloop.strike.collection) at the chosen value and
at a worse one, against one criterion: the geometric mechanism must need at least ``MARGIN``
times the charge (or LET) of a plain single-node upset of Qs, so the layout value does not erode
the cell's measured Qcrit. Writes docs/reports/strike/hardening.md, then fails, naming it, if the
row of a value the table chose fails the criterion.
"""

from __future__ import annotations

from ..fsio import write_atomic
from ..reportstamp import stamp
from ..template import load_hardening
from . import collection as col
from . import keys
from .let import DEPTH_UM, let_of
from .report import DOCS

MARGIN = 2.0
ENTRIES = ("storage_drain_spacing", "tap_distance", "guard_ring_width")
STRUCK = "layout strike"       # the source of a row struck in a drawn layout (none is, yet)


def _campaign(ff: str, corner: str) -> dict:
    from ..errors import SiloopError
    from . import report
    rec = report.load(ff, corner)
    if rec is None:
        raise SiloopError(f"no strike results for {ff} at {corner}: run `siloop strike {ff} --corner {corner}`")
    return rec


def reference_qs(rec: dict) -> float:
    """Qs: the smallest finite Qcrit of the campaign record's results (None: not sensitive up to
    the search limit); a record with none finite is an error, never a number."""
    from ..errors import SiloopError
    finite = [r["qcrit_fC"] for r in rec["results"] if r["qcrit_fC"] is not None]
    if not finite:
        raise SiloopError(f"{rec['cell']} ({rec['corner']}): no finite Qcrit")
    return min(finite)


def evidence(ff: str, corner: str, rec: dict | None = None) -> dict:
    """The evidence from the flip-flop's campaign record `rec` (default: its json in build/strike)."""
    rec = rec if rec is not None else _campaign(ff, corner)
    hard = load_hardening()
    qs = reference_qs(rec)
    let1 = let_of(qs)
    sp, ring, tap = (hard[k]["value"] for k in ("storage_drain_spacing", "guard_ring_width", "tap_distance"))
    out = {"ff": ff, "corner": corner, "key": keys.hardening(rec.get("key")), "qs_fC": qs, "let1": let1,
           "margin": MARGIN, "depth_um": DEPTH_UM}

    def spacing(d):
        l2 = col.let_double(qs, d)
        return {"value": d, "share": col.share_fraction(d), "let2": l2, "ratio": l2 / let1,
                "ok": l2 >= MARGIN * let1, "source": col.SOURCE, "chosen": d == sp}

    def bip(t, w):
        q = col.q_bipolar_fc(t, w)
        return {"tap": t, "ring": w, "r_tap": col.r_tap(t, w), "q_bip_fC": q, "ratio": q / qs,
                "ok": q >= MARGIN * qs, "source": col.SOURCE, "chosen": (t, w) == (tap, ring)}

    out["storage_drain_spacing"] = [spacing(sp), spacing(sp / 2)]
    out["tap_distance"] = [bip(tap, ring), bip(2 * tap, ring), bip(10 * tap, ring)]
    out["guard_ring_width"] = [bip(tap, ring), bip(tap, ring / 2)]
    return out


AXIS = {"storage_drain_spacing": ("value", "LET2/LET1"), "tap_distance": ("tap", "Q_bip/Qs"),
        "guard_ring_width": ("ring", "Q_bip/Qs")}     # each entry's column in its rows, and its ratio


def failing_choices(ev: dict) -> list[str]:
    """The table's chosen values whose own row fails the criterion, one phrase each (none: all meet)."""
    return [f"{k} {r[AXIS[k][0]]:.2f} um ({AXIS[k][1]} {r['ratio']:.2f} < {ev['margin']:g})"
            for k in ENTRIES for r in ev[k] if r["chosen"] and not r["ok"]]


def struck_in_layout(ev: dict) -> list[str]:
    """The table entries all of whose evidence rows come from strikes of a drawn layout."""
    return [k for k in ENTRIES if ev[k] and all(r["source"] == STRUCK for r in ev[k])]


def basis(ev: dict) -> str:
    """One line: where the rows' numbers come from."""
    struck = struck_in_layout(ev)
    sources = sorted({r["source"] for k in ENTRIES for r in ev[k]})
    return (f"Basis: {len(struck)} of {len(ENTRIES)} entries struck in a layout"
            + (f" ({', '.join(struck)})" if struck else "")
            + f"; the rows' sources: {', '.join(sources)}."
            + ("" if struck else " No layout with a narrower ring, closer drains or farther taps was struck."))


def markdown(ev: dict) -> str:
    L = [f"# Hardening table: strike evidence ({ev['ff']}, {ev['corner']})", "",
         f"Reference: Qs = {ev['qs_fC']:.1f} fC, the smallest Qcrit of {ev['ff']} (its weakest storage "
         f"node; build/strike/{ev['ff']}/{ev['corner']}.json), LET1 = {ev['let1']:.2f} MeV cm2/mg at a "
         f"{ev['depth_um']:g} um collection depth. Criterion: the geometric mechanism needs at least "
         f"{ev['margin']:g} x the charge/LET of that single-node upset. Model and sources: "
         "src/siloop/strike/collection.py (Amusan 2006 sharing; Olson 2005 and Narasimham 2008 well "
         f"potential; kit pwell 3 kOhm/sq and ptap1 262.8 Ohm). Assumed, not calibrated for SG13G2: "
         f"{', '.join(col.ASSUMED)}.", "", basis(ev), "",
         "## storage_drain_spacing", "", "| spacing (um) | shared fraction | LET2 (MeV cm2/mg) | LET2/LET1 | meets |",
         "|---|---|---|---|---|"]
    for r in ev["storage_drain_spacing"]:
        L.append(f"| {r['value']:.2f} | {r['share']:.3f} | {r['let2']:.2f} | {r['ratio']:.2f} | {'yes' if r['ok'] else 'no'} |")
    for key in ("tap_distance", "guard_ring_width"):
        L += ["", f"## {key}", "", "| tap distance (um) | ring width (um) | R_tap (Ohm) | Q_bip (fC) | Q_bip/Qs | meets |",
              "|---|---|---|---|---|---|"]
        for r in ev[key]:
            L.append(f"| {r['tap']:.2f} | {r['ring']:.2f} | {r['r_tap']:.0f} | {r['q_bip_fC']:.1f} | "
                     f"{r['ratio']:.2f} | {'yes' if r['ok'] else 'no'} |")
    return stamp("\n".join(L) + "\n", f"siloop strike hardening --corner {ev['corner']}", ev["key"])


def write(ff: str, corner: str) -> tuple[dict, str]:
    """Write the evidence; then, if a chosen value fails the criterion, an error that names it
    (the report stays written: it is the evidence of the failure)."""
    from ..errors import SiloopError
    ev = evidence(ff, corner)
    p = write_atomic(DOCS / "hardening.md", markdown(ev))
    bad = failing_choices(ev)
    if bad:
        raise SiloopError(f"wrote {p}, but the table's chosen values fail its criterion: {'; '.join(bad)}")
    return ev, str(p)
