"""Our hardening deck (tech/klayout/siloop_hardening.drc) on a GDS: guard rings, tap distance, storage drains.

The deck reads rules/hardening.toml, the kit's layer numbers and our published SITE itself; this
runner gives it the storage pairs, which the deck never takes from the layout: the top cell's
(``-rd pairs=a:b;c:d``) and, by default, those of every catalogue cell with storage, by cell name
(``-rd storage=CELL=a:b,c:d;...``), so every placement of such a cell must have each of its pairs
measured (STOR.c). It runs ``klayout -b -r`` and counts the report's items per rule (RING.*, TAP.*,
STOR.*). Zero items: clean.
"""

from __future__ import annotations

import re
from pathlib import Path

from siloop.errors import SiloopError
from siloop.kit import run_tool
from siloop.verify.drc import DrcResult, parse_lyrdb

DECK = Path(__file__).resolve().parents[3] / "tech" / "klayout" / "siloop_hardening.drc"
UNMEASURED = "STOR.c : "          # the deck's line for each storage pair it could not measure
NOTES = 4                         # of those lines, how many a verdict line quotes
SUMMARY = re.compile(r"(?m)^STOR : (\d+) placement\(s\) given storage pairs, (\d+) pair\(s\), (\d+) not measured$")


def catalogue_storage() -> dict[str, tuple[tuple[str, str], ...]]:
    """Each catalogue cell with storage: its storage pairs (a, b), as its spec declares them."""
    from siloop.cells import catalogue
    return {n: tuple(tuple(p) for p in s.storage) for n, s in catalogue().items() if s.storage}


def pairs_arg(pairs) -> list[str]:
    """The deck's ``-rd pairs=a:b;c:d`` (the top cell's pairs); none for no pairs."""
    return ["-rd", "pairs=" + ";".join(f"{a}:{b}" for a, b in pairs)] if pairs else []


def storage_arg(storage: dict) -> list[str]:
    """The deck's ``-rd storage=...`` for ``storage`` ({cell: pairs}); none for an empty map."""
    text = ";".join(f"{c}=" + ",".join(f"{a}:{b}" for a, b in ps) for c, ps in sorted(storage.items()) if ps)
    return ["-rd", f"storage={text}"] if text else []


def run_hardening(gds: Path, topcell: str, run_dir: Path, pairs=(), storage: dict | None = None,
                  timeout: float = 600) -> DrcResult:
    """Run our deck on ``topcell`` of ``gds``; the report and log go into ``run_dir``.

    ``pairs``: the storage pairs of ``topcell`` itself; ``storage``: {cell name: pairs} for every
    placement of a named cell (default: ``catalogue_storage()``). The result's ``notes`` are the
    deck's lines naming each pair it could not measure; its ``sites`` the placements that were given
    storage pairs."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SiloopError(f"hardening deck: GDS not found: {gds}")
    if not DECK.is_file():
        raise SiloopError(f"hardening deck missing: {DECK}")
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{topcell}_hardening.lyrdb"
    report.unlink(missing_ok=True)
    storage = catalogue_storage() if storage is None else storage
    cmd = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", f"topcell={topcell}"]
    cmd += pairs_arg(pairs) + storage_arg(storage)
    log = run_dir / "siloop_hardening.log"
    proc = run_tool(cmd, cwd=run_dir, log=log, timeout=timeout)
    if proc.returncode != 0 or not report.is_file():
        last = (proc.stdout.strip().splitlines() or ["no output"])[-1]
        raise SiloopError(f"hardening deck on {topcell} failed (exit {proc.returncode}): {last}")
    counts = parse_lyrdb(report)
    notes = tuple(ln[len(UNMEASURED):] for ln in proc.stdout.splitlines() if ln.startswith(UNMEASURED))
    summary = SUMMARY.findall(proc.stdout)
    if len(summary) != 1:
        raise SiloopError(f"hardening deck on {topcell}: no storage summary line (log: {log})")
    sites, _, missed = (int(x) for x in summary[0])
    if not len(notes) == missed == counts.get("STOR.c", 0):
        raise SiloopError(f"hardening deck on {topcell}: {len(notes)} unmeasured-pair line(s) printed, "
                          f"{missed} counted, {counts.get('STOR.c', 0)} STOR.c item(s) reported (log: {log})")
    return DrcResult(total=sum(counts.values()), counts=counts, lyrdb=report, log=log, notes=notes,
                     sites=sites)


def hardening_cell(name: str) -> DrcResult:
    """Our deck on the built cell ``name`` (build/cells/<name>/hardening)."""
    from siloop.build import cell_dir, gds_of
    from siloop.cells import get
    pairs = list(get(name).storage)          # unknown names fail here, with the list of cells
    return run_hardening(gds_of(name), name, cell_dir(name) / "hardening", pairs=pairs)


def run_command(target: str, top: str | None = None) -> list[str]:
    """`siloop hardening CELL|all|array|FILE.gds`: one line per layout; SiloopError if any is not clean."""
    from siloop.build import BUILD
    from siloop.cells import catalogue
    lines, dirty = [], []
    if target.endswith(".gds"):
        if not top:
            raise SiloopError("a GDS file needs --top CELL")
        runs = [(top, lambda: run_hardening(Path(target), top, BUILD / "hardening" / top))]
    elif target == "array":
        from siloop.signoff import ARRAY, array_member
        runs = [(ARRAY, lambda: run_hardening(array_member().gds, ARRAY, BUILD / "abut" / "hardening"))]
    else:
        names = list(catalogue()) if target == "all" else [target]
        runs = [(n, lambda n=n: hardening_cell(n)) for n in names]
    for name, fn in runs:
        r = fn()
        notes = [*r.notes[:NOTES], *([f"and {len(r.notes) - NOTES} more"] if len(r.notes) > NOTES else [])]
        lines.append(f"{name}: {'clean' if r.clean else r.counts}" + "".join(f"; {n}" for n in notes))
        if not r.clean:
            dirty.append(name)
    if dirty:
        raise SiloopError("hardening deck violations in " + ", ".join(dirty) + "; " + "; ".join(lines))
    return lines
