"""Benchmark of results, not speed: every table of a Liberty file against the same file at an
earlier commit (default: lib/siloop_<corner>.lib now against 0841c41, the engine before
issue 17), per table kind the worst error as a multiple of its tolerance (charlib/agree.py:
time 1 % or 2 ps, everything else 1 %) and how many entries pass it.

    python bench/engine_agree.py [--old REV] [--new-dir DIR] [--corners typ,slow,fast]
"""

from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from siloop.charlib import agree

REPO = Path(__file__).resolve().parents[1]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--old", default="0841c41")
    ap.add_argument("--new-dir", default=str(REPO / "lib"))
    ap.add_argument("--corners", default="typ,slow,fast")
    a = ap.parse_args()
    for corner in a.corners.split(","):
        p = subprocess.run(["git", "show", f"{a.old}:lib/siloop_{corner}.lib"], cwd=REPO,
                           capture_output=True, text=True)
        if p.returncode:
            sys.exit(f"engine_agree: no lib/siloop_{corner}.lib at {a.old}")
        old = parse_liberty(p.stdout)
        new = parse_liberty((Path(a.new_dir) / f"siloop_{corner}.lib").read_text())
        kinds: dict[str, list] = {}
        for g in old.get_groups("cell"):
            cell = str(g.args[0])
            na, nb = agree.numbers(g), agree.numbers(new.get_group("cell", cell))
            for k in set(na) & set(nb):
                kind = agree.table_kind(k)
                r = agree.ratios(na[k], nb[k], kind)
                if not r.size:
                    continue
                s = kinds.setdefault(kind, [0.0, 0, 0, ""])
                if r.max() > s[0]:
                    s[0], s[3] = float(r.max()), f"{cell} {k.split('/values')[0][-60:]}"
                s[1] += int((r <= 1).sum())
                s[2] += r.size
        print(f"{corner}: new {Path(a.new_dir).name}/siloop_{corner}.lib against {a.old}")
        print(f"  {'table kind':24s} {'worst/tol':>9s} {'within':>13s}  worst at")
        for kind in sorted(kinds):
            w, ok, n, where = kinds[kind]
            print(f"  {kind:24s} {w:9.2f} {ok:6d}/{n:<6d}  {where if w > 1 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
