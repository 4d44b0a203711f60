"""Benchmark: the characterisation engine before issue 17 beside the engine now, in one run.

For each of two git revisions (``--old``, default the commit before issue 17; ``--new``,
default HEAD) it checks the revision out as a git worktree under build/bench/ with a venv of
its own (``make install``) and measures, cold (a fresh worktree: no build/, no caches):

- build: ``siloop build all``;
- lib:   ``siloop lib --corner typ,slow,fast --jobs N`` after that build (extraction and
         characterisation of every cell at the three corners);
- ci:    the CI test set, ``pytest -q --durations=0`` in a second fresh worktree.

CPU-seconds are user + sys of every process the step started (resource.RUSAGE_CHILDREN),
wall seconds by the clock. It prints one table (old, new, new/old) and the slowest tests of
both runs side by side. A revision's measurement is kept in build/bench/speed/ by its commit,
the part, --jobs and the core count, so the old engine (an hour of CPU) is measured once;
``--fresh`` measures again. Only committed revisions are measured, never the working tree.

This host's CPU-seconds drift (the same work took up to 1.7x as long an hour later), so every
run also measures the old revision's ``build all`` afresh, as a probe of the host's speed, and
prints it beside the kept figure: their ratio says how much faster or slower the host runs now
than when the old figures were measured, and each new CPU figure is printed scaled by it too.

    python bench/speed.py [--old REV] [--new REV] [--jobs N] [--parts build,lib,ci] [--fresh]

The CI test set before and after the batched sign-off of issue 27 (one kit DRC, one kit LVS, one
run of our deck and of Magic over every cell and every damaged copy):

    python bench/speed.py --old d0c2414 --new HEAD --parts ci
"""

from __future__ import annotations

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
WORK = REPO / "build" / "bench"
STORE = WORK / "speed"
OLD = "0841c41"          # main before issue 17 (the engine this issue speeds up)
PARTS = ("build", "lib", "ci")
DURATION = re.compile(r"^\s*([\d.]+)s\s+(call|setup|teardown)\s+(\S+)")


def sh(cmd: list[str], cwd: Path, log: Path, env: dict | None = None) -> tuple[float, float]:
    """Run ``cmd``; (CPU-seconds of it and its children, wall seconds). A failure exits."""
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.perf_counter()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env)
    wall = time.perf_counter() - t0
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if p.returncode != 0:
        sys.exit(f"speed: {' '.join(cmd)} failed in {cwd} (exit {p.returncode}; log: {log})")
    return r1.ru_utime - r0.ru_utime + r1.ru_stime - r0.ru_stime, wall


def commit(rev: str) -> str:
    p = subprocess.run(["git", "rev-parse", "--verify", f"{rev}^{{commit}}"], cwd=REPO,
                       capture_output=True, text=True)
    if p.returncode != 0:
        sys.exit(f"speed: unknown revision {rev!r}")
    return p.stdout.strip()


def worktree(sha: str, tag: str) -> Path:
    """A fresh worktree of ``sha`` with its own venv."""
    wt = WORK / f"{sha[:10]}-{tag}"
    if wt.exists():
        subprocess.run(["git", "worktree", "remove", "--force", str(wt)], cwd=REPO, capture_output=True)
        shutil.rmtree(wt, ignore_errors=True)
    subprocess.run(["git", "worktree", "prune"], cwd=REPO, check=True)
    subprocess.run(["git", "worktree", "add", "--detach", str(wt), sha], cwd=REPO, check=True,
                   capture_output=True)
    sh(["make", "install"], wt, WORK / f"{sha[:10]}-{tag}-install.log")
    return wt


def env_for(wt: Path, jobs: int) -> dict:
    env = dict(os.environ, PDK="ihp-sg13g2", SILOOP_JOBS=str(jobs), OR_SEED="42")
    env["PATH"] = f"{wt / '.venv' / 'bin'}:{env['PATH']}"
    return env


def measure(sha: str, part: str, jobs: int) -> dict:
    """{'cpu', 'wall', 'durations'} of one part on one revision (fresh worktree)."""
    tag = "ci" if part == "ci" else "make"
    log = WORK / f"{sha[:10]}-{part}.log"
    if part in ("build", "ci") or not (WORK / f"{sha[:10]}-make" / "build").is_dir():
        wt = worktree(sha, tag)
    else:
        wt = WORK / f"{sha[:10]}-make"
    env = env_for(wt, jobs)
    siloop = str(wt / ".venv" / "bin" / "siloop")
    out: dict = {"durations": {}}
    if part == "build":
        out["cpu"], out["wall"] = sh([siloop, "build", "all"], wt, log, env)
    elif part == "lib":
        if not (wt / "build" / "cells").is_dir():
            sh([siloop, "build", "all"], wt, WORK / f"{sha[:10]}-prebuild.log", env)
        shutil.rmtree(wt / "build" / "lib", ignore_errors=True)
        out["cpu"], out["wall"] = sh([siloop, "lib", "--corner", "typ,slow,fast", "--jobs", str(jobs)],
                                     wt, log, env)
    else:
        out["cpu"], out["wall"] = sh([str(wt / ".venv" / "bin" / "pytest"), "-q", "--durations=0",
                                      "-p", "no:cacheprovider"], wt, log, env)
        for line in log.read_text().splitlines():
            if m := DURATION.match(line):
                out["durations"][f"{m.group(3)} ({m.group(2)})"] = float(m.group(1))
    return out


def result(rev: str, part: str, jobs: int, fresh: bool) -> dict:
    sha = commit(rev)
    STORE.mkdir(parents=True, exist_ok=True)
    keep = STORE / f"{sha}-{part}-j{jobs}-c{os.cpu_count()}.json"
    if keep.is_file() and not fresh:
        print(f"speed: {part} of {sha[:10]} as measured before ({keep.name})", file=sys.stderr)
        return json.loads(keep.read_text())
    print(f"speed: measuring {part} of {sha[:10]} (--jobs {jobs}) ...", file=sys.stderr, flush=True)
    res = measure(sha, part, jobs)
    res["when"] = time.strftime("%Y-%m-%d %H:%M")
    tmp = keep.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1) + "\n")
    tmp.replace(keep)
    print(f"speed: {part} of {sha[:10]}: {res['cpu']:.0f} CPU-s, {res['wall']:.0f} s wall",
          file=sys.stderr, flush=True)
    return res


def probe(sha: str, jobs: int) -> float:
    """CPU-seconds of ``sha``'s ``build all`` now (a fresh worktree): the host's speed."""
    print(f"speed: probing the host: {sha[:10]}'s build all again ...", file=sys.stderr, flush=True)
    return measure(sha, "build", jobs)["cpu"]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--old", default=OLD)
    ap.add_argument("--new", default="HEAD")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--parts", default=",".join(PARTS))
    ap.add_argument("--fresh", action="store_true", help="measure again, even if kept")
    ap.add_argument("--top", type=int, default=12, help="slowest tests shown")
    a = ap.parse_args()
    parts = [p for p in a.parts.split(",") if p]
    if bad := [p for p in parts if p not in PARTS]:
        sys.exit(f"speed: unknown part {bad[0]!r}; parts: {', '.join(PARTS)}")
    old, new = commit(a.old), commit(a.new)
    kept = result(old, "build", a.jobs, False)
    probes = [probe(old, a.jobs)]
    res = {(w, p): result(r, p, a.jobs, a.fresh) for p in parts for w, r in (("old", old), ("new", new))}
    probes.append(probe(old, a.jobs))
    speed = kept["cpu"] / (sum(probes) / 2)          # < 1: the host runs slower now than then
    print(f"speed: old {old[:10]}, new {new[:10]}, --jobs {a.jobs}, {os.cpu_count()} cores")
    print(f"host probe: {old[:10]}'s build all took {probes[0]:.0f} and {probes[1]:.0f} CPU-s before and "
          f"after this run's measurements, {kept['cpu']:.0f} on {kept.get('when', '?')}: the host runs at "
          f"{speed:.2f} of that speed (the last column scales the new CPU-s by it)")
    print(f"{'part':6s} {'old CPU-s':>10s} {'old wall':>9s} {'new CPU-s':>10s} {'new wall':>9s} "
          f"{'CPU new/old':>11s} {'wall new/old':>12s} {'new CPU-s at old speed':>23s}")
    for p in parts:
        o, n = res[("old", p)], res[("new", p)]
        print(f"{p:6s} {o['cpu']:10.0f} {o['wall']:9.0f} {n['cpu']:10.0f} {n['wall']:9.0f} "
              f"{n['cpu'] / o['cpu']:11.2f} {n['wall'] / o['wall']:12.2f} {n['cpu'] * speed:23.0f}")
    if "ci" in parts:
        o, n = res[("old", "ci")]["durations"], res[("new", "ci")]["durations"]
        print(f"\nslowest tests (pytest's durations, s): sum old {sum(o.values()):.0f}, new {sum(n.values()):.0f}")
        for name in sorted(set(o) | set(n), key=lambda k: -max(o.get(k, 0), n.get(k, 0)))[:a.top]:
            ov, nv = o.get(name), n.get(name)
            ratio = f"{nv / ov:6.2f}" if ov and nv else "     -"
            print(f"{ov or 0:8.1f} {nv or 0:8.1f} {ratio}  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
