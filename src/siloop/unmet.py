"""docs/unmet.md: the one list of figures not yet met, and the gate every measuring test calls.

The list is a markdown table, one row per figure: figure | aim | measured | where | since.
A test that measures a figure calls `gate(figure, met, measured)`:

- aim missed and no row            -> fails: the miss must stand in the list;
- aim met and a row still there    -> fails: the row is stale, delete it;
- aim missed and the row there     -> passes, but the row's measured value must be the one
                                      measured now (first number within `rel` of it), so the
                                      list never shows an old number.

`siloop release` refuses while the list holds a row; `.ci/run` prints it at the end of every run.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .errors import SiloopError
from .reportcmp import NUMBER

UNMET = Path(__file__).resolve().parents[2] / "docs" / "unmet.md"
COLUMNS = ("figure", "aim", "measured", "where", "since")


@dataclass(frozen=True)
class Row:
    figure: str
    aim: str
    measured: str
    where: str
    since: str


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def rows(path: Path | None = None) -> dict[str, Row]:
    """{figure: row} of the list's table; a malformed table is a one-line SiloopError."""
    path = path or UNMET
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise SiloopError(f"{path} is missing: it must hold the list of unmet figures (may be empty)") from None
    table = [ln for ln in lines if ln.lstrip().startswith("|")]
    if not table:
        raise SiloopError(f"{path}: no table (header {' | '.join(COLUMNS)})")
    if tuple(c.lower() for c in _cells(table[0])) != COLUMNS:
        raise SiloopError(f"{path}: the table header must be | {' | '.join(COLUMNS)} |")
    out: dict[str, Row] = {}
    for ln in table[2:]:
        cells = _cells(ln)
        if len(cells) != len(COLUMNS) or not all(cells):
            raise SiloopError(f"{path}: a row needs {len(COLUMNS)} non-empty cells: {ln.strip()}")
        row = Row(*cells)
        if row.figure in out:
            raise SiloopError(f"{path}: figure listed twice: {row.figure}")
        out[row.figure] = row
    return out


def first_number(text: str) -> float | None:
    m = NUMBER.search(text)
    return float(m.group(0)) if m else None


def verdict(figure: str, met: bool, measured: str, table: dict[str, Row], rel: float | None = 0.05,
            abs_tol: float = 0.0) -> str | None:
    """None when the list agrees with the measurement, else why it does not (one line)."""
    row = table.get(figure)
    if met and row is not None:
        return f"stale row in docs/unmet.md: {figure!r} is met now ({measured}); delete the row"
    if not met and row is None:
        return f"aim missed and not in docs/unmet.md: {figure!r} measured {measured}; add a row"
    if not met and rel is not None:
        said, now = first_number(row.measured), first_number(measured)
        if said is None or now is None or abs(said - now) > max(abs_tol, rel * abs(now)):
            return (f"docs/unmet.md row {figure!r} says {row.measured!r} but it measures {measured!r} "
                    f"now; update the row")
    return None


def gate(figure: str, met: bool, measured: str, rel: float | None = 0.05, abs_tol: float = 0.0,
         path: Path | None = None) -> None:
    """Assert the list agrees with this measurement (see the module docstring)."""
    why = verdict(figure, met, measured, rows(path), rel, abs_tol)
    assert why is None, why


def refuse_if_any(path: Path | None = None) -> None:
    """SiloopError naming every row, while the list holds one (the release gate)."""
    table = rows(path)
    if table:
        raise SiloopError(f"{len(table)} unmet figure(s) in docs/unmet.md: " + "; ".join(table))


CI_FIGURE = "CI (.ci/run) on a 2-core machine"
CI_AIM_S = 3600.0


def ci_time(cpu_seconds: float, wall_seconds: float, cores: int) -> str | None:
    """The gate of the CI-time row, run by .ci/run at its end. A run on two cores (a 2-core
    machine, or `taskset -c 0,1 bash .ci/run`) measures the figure itself: its wall time. A run
    on more cores only bounds it from below (CPU-seconds / 2): it proves a miss when that bound
    is over the aim, but it cannot prove the aim met (a 2-core run also waits on its serial
    parts: measured 3484 s wall for 6403 CPU-s), so then it decides nothing. None when the list
    agrees (or nothing is decided), else why not."""
    if cores <= 2:
        measured = f"{wall_seconds / 60:.0f} min on {cores} cores (CPU {cpu_seconds:.0f} s)"
        return verdict(CI_FIGURE, wall_seconds <= CI_AIM_S, measured, rows(), rel=None)
    lo = cpu_seconds / 2
    if lo <= CI_AIM_S:
        return None
    measured = f"{lo / 60:.0f} min at least (CPU {cpu_seconds:.0f} s / 2; wall {wall_seconds / 60:.0f} min on {cores} cores)"
    return verdict(CI_FIGURE, False, measured, rows(), rel=None)


def main(argv: list[str] | None = None) -> int:
    import argparse
    import sys
    p = argparse.ArgumentParser(prog="python -m siloop.unmet", description="the list of unmet figures")
    p.add_argument("--ci-time", nargs=3, type=float, metavar=("CPU_S", "WALL_S", "CORES"),
                   help="gate the CI-time row with this run's CPU and wall seconds and core count")
    args = p.parse_args(argv)
    try:
        table = rows()
        why = ci_time(args.ci_time[0], args.ci_time[1], int(args.ci_time[2])) if args.ci_time else None
    except SiloopError as exc:
        print(f"unmet: error: {exc}", file=sys.stderr)
        return 1
    if why:
        print(f"unmet: {why}", file=sys.stderr)
        return 1
    print(f"unmet: {len(table)} row(s), the list agrees")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
