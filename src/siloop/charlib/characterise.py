"""Characterise cells x corners: split into independent simulation jobs, run them in a
process pool with progress lines, assemble one result per cell x corner, cache it.

A job is one table (a combinational arc, a tristate enable or disable, a flip-flop's clock->Q
and async arcs: charlib/settle.py's two runs each), a cell's leakage, one setup or hold
table of one data direction (its points in order, each starting from the ones before it), a
flip-flop's clock and data pin energies with Q held (charlib/clockpower.py), or its shortest
clock pulse at one level (charlib/pulsewidth.py).
The longest kinds go to the pool first, so no long job starts last. Each job reports the
CPU-seconds of its ngspice runs.

A result (a JSON-able dict, SI units) holds the cell's pins, functions, area, leakage per
state, pin capacitances, timing and power tables per arc and the setup/hold tables. It is
cached under build/lib/cache/<corner>/<cell>.json by a hash of the cell (netlist, function),
the corner, the grids, the thresholds and the engine's simulation source (SIM_MODULES).
"""

from __future__ import annotations

import hashlib
import json
import resource
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from siloop.build import BUILD
from siloop.cores import pool_size
from siloop.errors import SiloopError
from siloop.fsio import write_atomic
from siloop.charlib import arcs as arcmod, bench
from siloop.charlib.corners import Corner
from siloop.charlib.model import CellModel
from siloop.charlib.nldm import Grid
from siloop.charlib.thresholds import Thresholds

CACHE = BUILD / "lib" / "cache"
# the engine modules a record depends on (the writer, reports and CLI glue are not among them)
SIM_MODULES = ("arcs", "bench", "boolexpr", "characterise", "clockpower", "corners", "leakage", "measure",
               "model", "netlist", "nldm", "pulsewidth", "seqchar", "settle", "thresholds", "tristate")
WORK = BUILD / "lib" / "work"
DATA_DIRS = ("rise", "fall")
LONGEST_FIRST = ("constraint", "pulse", "clock", "passive", "enable", "arc", "disable", "leak")  # by length


@dataclass(frozen=True)
class Task:
    """One cell at one corner, with its grids."""
    model: CellModel
    corner: Corner
    thr: Thresholds
    grid: Grid                       # NLDM grid
    cgrid: tuple[float, ...]         # constraint slews (data and clock)

    def key(self) -> str:
        h = hashlib.sha256(self.model.digest().encode())
        h.update(repr((self.corner, self.thr, self.grid, self.cgrid)).encode())
        for name in SIM_MODULES:
            h.update((Path(__file__).parent / f"{name}.py").read_bytes())
        return h.hexdigest()[:16]

    @property
    def work(self) -> Path:
        return WORK / self.corner.name / self.model.name

    @property
    def cache(self) -> Path:
        return CACHE / self.corner.name / f"{self.model.name}.json"


def _jobs(task: Task) -> list[tuple]:
    jobs: list[tuple] = [("leak",)]
    arcs = arcmod.all_arcs(task.model)
    for arc in arcs:
        if arc.ttype == "combinational":
            jobs.append(("arc", arc))
        elif arc.ttype == "three_state_enable":
            jobs.append(("enable", arc))
        elif arc.ttype == "three_state_disable":
            jobs.append(("disable", arc))
    if task.model.ff is not None:
        jobs.append(("clock", tuple(a for a in arcs if a.ttype in ("rising_edge", "falling_edge",
                                                                    "clear", "preset"))))
        for kind in ("setup", "hold"):
            for d in DATA_DIRS:
                jobs.append(("constraint", kind, d))
        jobs.append(("passive",))
        jobs += [("pulse", "active"), ("pulse", "inactive")]
    return jobs


def job_dir(task: Task, job: tuple) -> Path:
    """The job's own run folder under the task's: no two jobs (parallel workers) share one.
    Named from the job itself (kind, arc label with its side inputs, constraint point), so it
    is the same folder whatever order the pool runs the jobs in."""
    parts = [job[0]] + [a.label if isinstance(a, arcmod.Arc) else
                        "+".join(x.label for x in a) if isinstance(a, tuple) else str(a) for a in job[1:]]
    slug = "_".join(parts).replace("->", "-").replace(":", "_").replace("[", "_").replace("]", "")
    return task.work / slug


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_job(task: Task, job: tuple):
    """One simulation job in its own run folder; returns (job, result, CPU-seconds of its ngspice
    runs, ngspice runs)."""
    t0, r0 = _child_cpu(), bench.RUNS[0]
    m, c, thr, g, w = task.model, task.corner, task.thr, task.grid, job_dir(task, job)
    kind = job[0]
    if kind == "leak":
        from siloop.charlib.leakage import leakage
        res = leakage(m, c, w)
    elif kind == "arc":
        from siloop.charlib.nldm import characterise_arc
        res = characterise_arc(m, c, thr, job[1], g, w)
    elif kind == "enable":
        from siloop.charlib.tristate import enable_tables
        res = enable_tables(m, c, thr, job[1], g, w)
    elif kind == "disable":
        from siloop.charlib.tristate import disable_tables
        res = disable_tables(m, c, thr, job[1], g, w)
    elif kind == "clock":
        from siloop.charlib.seqchar import clock_tables
        res = clock_tables(m, c, thr, list(job[1]), g, w)
    elif kind == "constraint":
        from siloop.charlib import seqchar
        _, ck, d = job
        res = seqchar.constraint_table(m, c, thr, ck, d, task.cgrid, w)
    elif kind == "passive":
        from siloop.charlib.clockpower import passive_tables
        res = passive_tables(m, c, thr, g, w)
    elif kind == "pulse":
        from siloop.charlib.pulsewidth import pulse_table
        res = pulse_table(m, c, thr, job[1] == "active", task.cgrid, w)
    else:
        raise SiloopError(f"unknown job {kind}")
    return job, res, _child_cpu() - t0, bench.RUNS[0] - r0


def _cap(charges: list[list[float]], vdd: float) -> tuple[float, float, float]:
    vals = [q / vdd for qs in charges for q in qs]
    return statistics.mean(vals), min(vals), max(vals)


def assemble(task: Task, results: list[tuple]) -> dict:
    """Turn job results into the cell's characterisation record."""
    m, vdd = task.model, task.corner.vdd
    rec = {"cell": m.name, "corner": task.corner.name, "area": m.area, "inputs": list(m.inputs),
           "outputs": list(m.outputs), "functions": m.functions, "three_state": m.three_state,
           "ff": asdict(m.ff) if m.ff else None, "clock_pins": list(m.clock_pins),
           "grid": {"slews": list(task.grid.slews), "loads": list(task.grid.loads)},
           "cgrid": list(task.cgrid), "arcs": [], "leakage": [], "constraints": {}, "pin_caps": {},
           "passive_power": {}, "min_pulse_width": {}}
    charges: dict[str, dict[str, list[list[float]]]] = {p: {"rise": [], "fall": []} for p in m.inputs}
    for job, res, _, _ in results:
        kind = job[0]
        if kind == "leak":
            rec["leakage"] = [[w, p] for w, p in res]
        elif kind in ("arc", "enable", "disable"):
            arc = job[1]
            tables = {k: v for k, v in res.items() if k != "pin_charge"}
            rec["arcs"].append({"pin": arc.pin, "out": arc.out, "type": arc.ttype, "sense": arc.sense,
                                "when": arc.when, "tables": tables})
            if "pin_charge" in res:
                for d in ("rise", "fall"):
                    if res["pin_charge"][d]:
                        charges[arc.pin][d].append(res["pin_charge"][d])
        elif kind == "clock":
            tabs, ch = res
            for arc in job[1]:
                rec["arcs"].append({"pin": arc.pin, "out": arc.out, "type": arc.ttype, "sense": arc.sense,
                                    "when": "", "tables": tabs[arc.label]})
            for p, dd in ch.items():
                for d in ("rise", "fall"):
                    if dd[d]:
                        charges[p][d].append(dd[d])
        elif kind == "constraint":
            _, ck, d = job
            rec["constraints"].setdefault(ck, {})[d] = res
        elif kind == "passive":
            rec["passive_power"] = res
        elif kind == "pulse":
            rec["min_pulse_width"][job[1]] = res
    for p in m.inputs:
        caps = {}
        for d in ("rise", "fall"):
            if not charges[p][d]:
                raise SiloopError(f"{m.name} ({task.corner.name}): no {d} capacitance measured on pin {p}")
            caps[d] = _cap(charges[p][d], vdd)
        rec["pin_caps"][p] = caps
    return rec


def characterise(tasks: list[Task], jobs: int | None = None, quiet: bool = False) -> dict[tuple[str, str], dict]:
    """{(cell, corner): record} for every task; cached ones are read, the rest simulated."""
    out: dict[tuple[str, str], dict] = {}
    todo: list[Task] = []
    for t in tasks:
        key = t.key()
        if t.cache.is_file():
            rec = json.loads(t.cache.read_text())
            if rec.get("key") == key:
                out[(t.model.name, t.corner.name)] = rec
                if not quiet:
                    print(f"{t.model.name} ({t.corner.name}): cached", file=sys.stderr)
                continue
        todo.append(t)
    if not todo:
        return out
    work = [(ti, job) for ti, t in enumerate(todo) for job in _jobs(t)]
    work.sort(key=lambda w: LONGEST_FIRST.index(w[1][0]))
    per_task: dict[int, list] = {i: [] for i in range(len(todo))}
    stats: dict[int, list[float]] = {i: [0.0, 0] for i in range(len(todo))}
    n = pool_size(jobs)
    done = 0
    t_start = time.perf_counter()
    with ProcessPoolExecutor(max_workers=max(1, min(n, len(work)))) as ex:
        futs = {ex.submit(run_job, todo[ti], job): ti for ti, job in work}
        try:
            for fut in _as_completed(futs):
                ti = futs[fut]
                res = fut.result()
                per_task[ti].append(res)
                stats[ti][0] += res[2]
                stats[ti][1] += res[3]
                done += 1
                if not quiet:
                    t = todo[ti]
                    print(f"[{done}/{len(work)}] {t.model.name} ({t.corner.name}) {res[0][0]} "
                          f"{res[2]:.1f} CPU-s", file=sys.stderr)
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    for ti, t in enumerate(todo):
        rec = assemble(t, sorted(per_task[ti], key=lambda r: repr(r[0])))
        rec["key"] = t.key()
        rec["seconds"] = stats[ti][0]
        rec["simulations"] = stats[ti][1]
        write_atomic(t.cache, json.dumps(rec, indent=1) + "\n")
        out[(t.model.name, t.corner.name)] = rec
    if not quiet:
        print(f"characterised {len(todo)} cell-corner(s) in {time.perf_counter() - t_start:.1f} s",
              file=sys.stderr)
    return out


def _as_completed(futs):
    from concurrent.futures import as_completed
    return as_completed(futs)
