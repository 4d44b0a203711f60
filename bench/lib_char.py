"""Benchmark: `siloop lib` seconds per cell per corner and ngspice runs, cold (with --cold) or as cached.

The per-cell seconds are the CPU-seconds of ngspice summed over the cell's jobs when it was last
characterised (kept in its cache record); the wall time of this run and of a fully cached
re-run are printed beside them.
"""

import argparse
import shutil
import time

from siloop.cells import catalogue
from siloop.charlib.characterise import CACHE, characterise
from siloop.charlib.corners import parse_corners
from siloop.charlib.run import tasks_for

ap = argparse.ArgumentParser()
ap.add_argument("--corner", default="typ,slow,fast")
ap.add_argument("--jobs", type=int, default=None)
ap.add_argument("--cold", action="store_true", help="drop the cache first")
args = ap.parse_args()

if args.cold:
    shutil.rmtree(CACHE, ignore_errors=True)
names = list(catalogue())
corners = parse_corners(args.corner)
tasks = tasks_for(names, corners)
t0 = time.perf_counter()
recs = characterise(tasks, jobs=args.jobs, quiet=True)
wall = time.perf_counter() - t0
t0 = time.perf_counter()
characterise(tasks, jobs=args.jobs, quiet=True)
cached = time.perf_counter() - t0

print(f"{'cell':14s} " + " ".join(f"{c.name + ' s':>9s} {'runs':>5s}" for c in corners))
tot_s, tot_n = 0.0, 0
for n in names:
    row = []
    for c in corners:
        r = recs[(n, c.name)]
        row.append(f"{r['seconds']:9.1f} {r['simulations']:5d}")
        tot_s += r["seconds"]
        tot_n += r["simulations"]
    print(f"{n:14s} " + " ".join(row))
print(f"total simulation seconds {tot_s:.1f}, ngspice runs {tot_n}; this run wall {wall:.1f} s, "
      f"cached re-run {cached:.2f} s, ratio {wall / max(cached, 1e-9):.0f}x")
