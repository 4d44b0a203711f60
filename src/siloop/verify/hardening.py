"""Our hardening deck (tech/klayout/siloop_hardening.drc) on a GDS: guard rings, tap distance, storage drains.

The deck reads rules/hardening.toml, the kit's layer numbers and our published SITE itself; this
runner adds the storage pairs of the catalogue (``-rd pairs=a:b;c:d``), runs ``klayout -b -r`` and
counts the report's items per rule (RING.*, TAP.*, STOR.*). Zero items: clean.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError
from siloop.kit import run_tool
from siloop.verify.drc import DrcResult, parse_lyrdb

DECK = Path(__file__).resolve().parents[3] / "tech" / "klayout" / "siloop_hardening.drc"


def catalogue_pairs() -> list[tuple[str, str]]:
    """Every storage pair (a, b) any catalogue cell declares."""
    from siloop.cells import catalogue
    return sorted({tuple(p) for s in catalogue().values() for p in s.storage})


def run_hardening(gds: Path, topcell: str, run_dir: Path, pairs: list[tuple[str, str]] | None = None,
                  timeout: float = 600) -> DrcResult:
    """Run our deck on ``topcell`` of ``gds``; the report and log go into ``run_dir``."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SiloopError(f"hardening deck: GDS not found: {gds}")
    if not DECK.is_file():
        raise SiloopError(f"hardening deck missing: {DECK}")
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{topcell}_hardening.lyrdb"
    report.unlink(missing_ok=True)
    pairs = catalogue_pairs() if pairs is None else pairs
    cmd = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", f"topcell={topcell}"]
    if pairs:
        cmd += ["-rd", "pairs=" + ";".join(f"{a}:{b}" for a, b in pairs)]
    log = run_dir / "siloop_hardening.log"
    proc = run_tool(cmd, cwd=run_dir, log=log, timeout=timeout)
    if proc.returncode != 0 or not report.is_file():
        last = (proc.stdout.strip().splitlines() or ["no output"])[-1]
        raise SiloopError(f"hardening deck on {topcell} failed (exit {proc.returncode}): {last}")
    counts = parse_lyrdb(report)
    return DrcResult(total=sum(counts.values()), counts=counts, lyrdb=report, log=log)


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
        lines.append(f"{name}: {'clean' if r.clean else r.counts}")
        if not r.clean:
            dirty.append(name)
    if dirty:
        raise SiloopError("hardening deck violations in " + ", ".join(dirty) + "; " + "; ".join(lines))
    return lines
