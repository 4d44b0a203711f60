"""Strike every drain node of a cell in every state with each polarity it can collect.

A job is (state, node, polarity): a node at 1 (above VDD/2 at the strike time) can be hit on its
NMOS drain, a node at 0 on its PMOS drain; a node without that kind of drain is not a job.
Jobs run in a process pool; each result is cached under build/strike/CELL/cache/ by a hash of
the prepared netlist, the corner, the job and the sources the campaign imports (`keys.sources`,
the same digest the campaign's key holds), so a rerun only simulates what changed. Progress goes
to stderr.
"""

from __future__ import annotations

import hashlib
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ..cores import pool_size
from ..fsio import write_atomic
from . import deck, keys
from .cellsrc import cell_info
from .corners import corner as get_corner
from .netlist import STRIKE_DIR, extracted
from .nodes import drain_nodes, select
from .qcrit import find_qcrit
from .states import states

@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    state: int
    net: str
    polarity: str
    c_add: float = 0.0
    use_cache: bool = True      # False: simulate even when a cached result exists (bench)


def job_key(job: Job, digest: str) -> str:
    text = json.dumps([job.cell, job.corner, job.state, job.net, job.polarity, job.c_add, digest,
                       keys.sources("siloop.strike.campaign")])
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def plan(cell: str, corner: str, nets: list[str] | None = None,
         c_add: float = 0.0, use_cache: bool = True, keep=None) -> tuple[list[Job], dict]:
    """The jobs of one cell at one corner, and the node voltages per state (for the report);
    ``keep(state, polarity)``, if given, names the jobs wanted (the rest are not planned)."""
    info = cell_info(cell)
    cor = get_corner(corner)
    ex = extracted(info)
    nodes = select(drain_nodes(ex.text), nets)
    sts = states(info)
    volts = deck.probe(ex, info, cor, sts, drain_nodes(ex.text))
    jobs = []
    for k, st in enumerate(sts):
        for net, dn in nodes.items():
            v = volts[st.label][net]
            pol = "n" if v > cor.vdd / 2 else "p"
            if dn.site(pol) is not None and (keep is None or keep(st, pol)):
                jobs.append(Job(cell, corner, k, net, pol, c_add, use_cache))
    return jobs, volts


def run_job(job: Job) -> dict:
    info = cell_info(job.cell)
    ex = extracted(info)
    cache = STRIKE_DIR / job.cell / "cache" / f"{job_key(job, ex.digest)}.json"
    if job.use_cache and cache.is_file():
        rec = json.loads(cache.read_text())
        rec["cached"] = True
        return rec
    t0 = time.perf_counter()
    st = states(info)[job.state]
    dn = drain_nodes(ex.text)[job.net]
    res = find_qcrit(ex, info, get_corner(job.corner), st, dn.site(job.polarity), job.polarity,
                     job.c_add)
    tau, q = res.worst
    rec = {"node": job.net, "site": dn.site(job.polarity), "state": st.label,
           "polarity": job.polarity, "drain": "nmos" if job.polarity == "n" else "pmos",
           "c_add_fF": job.c_add * 1e15, "qcrit_fC": q, "worst_tau_ps": tau,
           "per_tau": res.per_tau, "sims": res.sims, "seconds": time.perf_counter() - t0}
    write_atomic(cache, json.dumps(rec, indent=1) + "\n")
    rec["cached"] = False
    return rec


def run(cell: str, corner: str, nets: list[str] | None = None, jobs: int | None = None,
        c_add: float = 0.0, quiet: bool = False, use_cache: bool = True, keep=None) -> dict:
    """All jobs of ``cell`` at ``corner`` (those ``keep`` names, see ``plan``); returns the result
    record (not yet written)."""
    t0 = time.perf_counter()
    todo, volts = plan(cell, corner, nets, c_add, use_cache, keep)
    workers = max(1, min(pool_size(jobs), len(todo) or 1))
    results = []
    with ProcessPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(run_job, j) for j in todo]
        for i, fut in enumerate(as_completed(futs), 1):
            rec = fut.result()
            results.append(rec)
            if not quiet:
                how = "cached" if rec["cached"] else f"{rec['seconds']:.1f} s"
                q = "none" if rec["qcrit_fC"] is None else f"{rec['qcrit_fC']:.2f} fC"
                print(f"[{i}/{len(todo)}] {cell} {corner} {rec['state']} {rec['node']} "
                      f"{rec['drain']}: Qcrit {q} ({rec['sims']} sims, "
                      f"{how})", file=sys.stderr)
    results = [f.result() for f in futs]          # job order, not completion order
    cor = get_corner(corner)
    return {"cell": cell, "corner": corner, "key": keys.campaign(cell, corner, nets, c_add),
            "model": cor.mos, "vdd": cor.vdd, "temp": cor.temp,
            "nodes_selected": nets or "all", "out_load_fF": deck.OUT_LOAD * 1e15,
            "node_voltages": volts, "results": results,
            "simulations": sum(r["sims"] for r in results if not r["cached"]),
            "seconds": time.perf_counter() - t0}
