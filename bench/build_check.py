"""Benchmark: `siloop build all` cold and cached, and the kit DRC + LVS of every cell, in seconds."""

import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor

from siloop.build import CELLS_DIR, build, cell_dir
from siloop.cells import catalogue
from siloop.verify.drc import run_drc
from siloop.verify.lvs import run_lvs

shutil.rmtree(CELLS_DIR, ignore_errors=True)
t0 = time.perf_counter()
build("all", quiet=True)
cold = time.perf_counter() - t0
t0 = time.perf_counter()
build("all", quiet=True)
warm = time.perf_counter() - t0
print(f"build all: cold {cold:.2f} s, cached {warm:.2f} s, ratio {cold / warm:.1f}x")


def check(name):
    d = cell_dir(name)
    run_drc(d / f"{name}.gds", name, d / "drc")
    run_lvs(d / f"{name}.gds", d / f"{name}.cdl", name, d / "lvs")


names = list(catalogue())
t0 = time.perf_counter()
with ThreadPoolExecutor(os.cpu_count()) as ex:
    list(ex.map(check, names))
dt = time.perf_counter() - t0
print(f"kit DRC + LVS of {len(names)} cells on {os.cpu_count()} cores: {dt:.1f} s ({dt / len(names):.2f} s per cell)")
