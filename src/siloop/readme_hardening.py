"""README.md's hardening paragraph, rendered from what the product holds (`python -m
siloop.readme_hardening` rewrites it; a test requires the committed paragraph to be this rendering).

What it says, and where each part is read from:

- the tap rings, the tap distance and the storage-drain spacing our hardening deck checks, with
  their values from rules/hardening.toml and the cells whose storage pairs the deck measures from
  the catalogue;
- whether any cell holds its state redundantly, read from lib/siloop.cdl by
  `siloop.verify.storage` against the latches each cell's spec needs (and the cells whose extra
  devices are parallel branches: drive);
- what the table's values rest on, read from docs/reports/strike/hardening.md (the reference
  critical charge, the basis line: how many entries were struck in a layout, and the model's
  assumed constants), a report the strike tests hold to its sources and regenerate;
- which of the two misses it names (the triple-redundant flip-flop, the entries not struck in a
  layout) stand in docs/unmet.md.

The paragraph sits between the two marker lines below; README.md outside them is written by hand.
"""

from __future__ import annotations

import re
import sys
import textwrap
from pathlib import Path

from .cells import catalogue
from .errors import SiloopError
from .fsio import write_atomic
from .paths import LIB_DIR, REPO
from .rules import load_rules
from .template import derive, load_hardening
from .unmet import rows as unmet_rows
from .verify import storage

README = REPO / "README.md"
CDL = LIB_DIR / "siloop.cdl"
EVIDENCE = REPO / "docs" / "reports" / "strike" / "hardening.md"
BEGIN = ("<!-- hardening: written by `python -m siloop.readme_hardening` from lib/siloop.cdl, "
         "rules/hardening.toml, docs/reports/strike/hardening.md and docs/unmet.md -->")
END = "<!-- /hardening -->"
DECK = "`tech/klayout/siloop_hardening.drc`"
TABLE = ("guard_ring_width", "storage_drain_spacing", "tap_distance")   # the entries, in the order said

REFERENCE = re.compile(r"^Reference: Qs = ([\d.]+) fC, the smallest Qcrit of (\S+) .*?"
                       r"Assumed, not calibrated for SG13G2: (.+?)\.$", re.M)
BASIS = re.compile(r"^Basis: (\d+) of (\d+) entries struck in a layout(?: \(([^)]*)\))?; "
                   r"the rows' sources: (.+?)\.(?: .*)?$", re.M)
CORNER = re.compile(r"^# Hardening table: strike evidence \((\S+), (\w+)\)$", re.M)


def _names(cells) -> str:
    cells = list(cells)
    return ", ".join(cells[:-1]) + " and " + cells[-1] if len(cells) > 1 else "".join(cells)


def evidence(text: str, where: str = "hardening.md") -> dict:
    """Qs, its flip-flop and corner, the assumed constants and the basis line of the report."""
    ref, bas, head = REFERENCE.search(text), BASIS.search(text), CORNER.search(text)
    if not (ref and bas and head):
        missing = [n for n, m in (("title", head), ("Reference", ref), ("Basis", bas)) if not m]
        raise SiloopError(f"{where}: no {', '.join(missing)} line as `siloop strike hardening` writes it")
    if head[1] != ref[2]:
        raise SiloopError(f"{where}: the title's flip-flop {head[1]} is not the reference's {ref[2]}")
    return {"qs": float(ref[1]), "ff": ref[2], "corner": head[2], "assumed": ref[3],
            "struck": int(bas[1]), "entries": int(bas[2]), "struck_names": bas[3] or "",
            "sources": bas[4]}


def _redundancy(cells: dict[str, storage.Storage]) -> str:
    """What `storage` reads from the CDL: the redundant cells, the plain flip-flops, the drive."""
    red = [s for s in cells.values() if s.redundant]
    plain = [s for s in cells.values() if s.loops and not s.redundant]   # needs == loops: flip-flops
    drive = [n for n, s in cells.items() if s.parallel]
    read = "(read from `lib/siloop.cdl` by `src/siloop/verify/storage.py`)"
    if red:
        out = [f"Redundancy {read} is in " + _names(
            f"{s.cell} ({len(s.loops)} storage loops for the {s.needed} latches its function needs"
            + (f", {len(s.interlocked)} nets restored from two places" if s.interlocked else "") + ")"
            for s in red) + "."]
    else:
        out = [f"No cell has redundancy {read}:"]
    if plain:
        out.append(("the other flip-flops " if red else "the flip-flops ")
                   + _names(f"{s.cell} ({s.devices} devices)" for s in plain)
                   + (" each hold their bit" if len(plain) > 1 else " holds its bit")
                   + " in one master-slave pair of latches, two storage loops of two nets"
                   " (no loop beyond the two latches a D flip-flop needs, no net restored from two places)"
                   + (";" if drive else "."))
    if drive:
        out.append(f"the {len(drive)} cells with parallel branches ({_names(drive)}) repeat a gate's "
                   "devices, which is drive, not a second copy of any node.")
    return " ".join(out)


TMR_ROW = "triple-redundant flip-flop"      # the start of docs/unmet.md's figure for it
STRUCK_ROW = "hardening table values justified by strikes of the layout"


def _listed(start: str, unmet: dict) -> bool:
    return any(f.startswith(start) for f in unmet)


def render(specs: dict | None = None, cdl: Path = CDL, evidence_md: Path = EVIDENCE,
           table: dict | None = None, unmet: dict | None = None) -> str:
    """The paragraph (between the markers, without them)."""
    specs = specs if specs is not None else catalogue()
    unmet = unmet if unmet is not None else unmet_rows()
    table = table if table is not None else load_hardening()
    try:
        ev = evidence(evidence_md.read_text(), str(evidence_md))
    except FileNotFoundError:
        raise SiloopError(f"{evidence_md} is missing: run `siloop strike hardening`") from None
    try:
        ring, spacing, tap = (table[k]["value"] for k in TABLE)
    except KeyError as e:
        raise SiloopError(f"rules/hardening.toml: no value for {e.args[0]}") from None
    drawn = derive(load_rules(), table).ring_w     # the template's width: the table's, or the kit's least
    cells = storage.library(cdl, specs)
    stored = [n for n, s in specs.items() if s.storage]
    kinds = ["tap rings", "storage-drain spacing"] + (["redundancy"] if any(s.redundant for s in cells.values()) else [])
    values = ", ".join(f"{k} {table[k]['value']:.2f} um" for k in TABLE)
    n = ev["entries"]
    model = (f"the {ev['sources']} (`src/siloop/strike/collection.py`) applied to one measured critical "
             f"charge, Qs = {ev['qs']:.1f} fC, the smallest of {ev['ff']} at {ev['corner']} "
             f"(`docs/reports/strike/hardening.md`), with constants assumed, not calibrated for SG13G2: "
             f"{ev['assumed']}.")
    if ev["struck"] == n:
        rests = f"each of the {n} was struck in a layout at its value and past it (`docs/reports/strike/hardening.md`)."
    elif ev["struck"]:
        rests = (f"{ev['struck']} of the {n} ({ev['struck_names']}) were struck in a layout; the others' "
                 f"results come from a stated model, not from strikes of the geometry: {model}")
    else:
        rests = (f"none of the {n} was struck in a layout: no layout with a narrower ring, closer drains or "
                 f"farther taps was simulated{', and `docs/unmet.md` lists it' if _listed(STRUCK_ROW, unmet) else ''}. "
                 f"The results come from a stated model, not from strikes of the geometry: {model}")
    return " ".join([
        "Every cell carries a closed pSD tap ring round its NMOS and an NWell tap ring round its PMOS,",
        f"tied to the rails. The hardening today is {_names(kinds)}: our hardening deck ({DECK}) holds",
        "every cell to closed rings contacted to their rails (RING; the template draws their contacted",
        f"segments {drawn:.2f} um wide, from the table's guard_ring_width of {ring:.2f} um and the kit's",
        "contact rules, a width the deck does not measure), every",
        f"transistor's Activ to within {tap:.2f} um of its ring (TAP), and the drains of each latch's two",
        f"storage nodes to at least {spacing:.2f} um apart (STOR; the pairs the catalogue names, in",
        f"{_names(stored)}).",
        _redundancy(cells),
        *(["The triple-redundant flip-flop of the spec's next release is listed in `docs/unmet.md`, not built."]
          if _listed(TMR_ROW, unmet) else []),
        f"The hardening table `rules/hardening.toml` ({values}) gives each value beside the result that",
        f"justifies it, but {rests}",
    ])


def wrap(text: str, width: int = 100) -> str:
    """Lines of at most `width` characters, broken at spaces only (never inside a word or a name)."""
    return textwrap.fill(text, width, break_long_words=False, break_on_hyphens=False)


def paragraph(readme_text: str, where: str = "README.md") -> str:
    """The committed paragraph between the markers; missing or doubled markers are an error."""
    if readme_text.count(BEGIN) != 1 or readme_text.count(END) != 1:
        raise SiloopError(f"{where}: needs exactly one hardening paragraph between {BEGIN!r} and {END!r}")
    body = readme_text.split(BEGIN, 1)[1].split(END, 1)[0]
    if not body.strip():
        raise SiloopError(f"{where}: the hardening paragraph is empty")
    return body.strip("\n")


def rewritten(readme_text: str, para: str) -> str:
    paragraph(readme_text)
    head, rest = readme_text.split(BEGIN, 1)
    return head + BEGIN + "\n" + para + "\n" + END + rest.split(END, 1)[1]


def main() -> int:
    try:
        para = wrap(render())
        write_atomic(README, rewritten(README.read_text(), para))
    except SiloopError as e:
        print(f"siloop: {e}", file=sys.stderr)
        return 1
    print(f"wrote the hardening paragraph of {README}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
