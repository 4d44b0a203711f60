"""Run a plan's probes: each ngspice process in its own run folder, in parallel, cached by input hash.

A probe's result is cached under build/libcheck/cache/<corner>/<cell>/ by a hash of the probe,
the cell's ready netlist, the corner and the Liberty's conventions, and the bench's simulation
sources (this package's files but the judge and the report): a changed cell or bench simulates
again, a damaged Liberty (same plan, other numbers) does not. Progress goes to stderr. The pool
holds one run per core this process may use (``os.sched_getaffinity``), at most ``SILOOP_JOBS``.
The charge probes of one pin, output and side-input state share one ngspice process (``_groups``:
the kit's models, most of so short a run, are read once); each is still cached as its own.
"""

from __future__ import annotations

import hashlib
import json
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from siloop.build import BUILD
from siloop.cores import pool_size
from siloop.errors import SiloopError
from siloop.fsio import write_atomic

from . import charge, edges, ffpower, logic, pulsewidth, seq, states, tristate
from .plan import CellPlan, Probe
from .setup import Dut

WORK = BUILD / "libcheck"
SIM_SOURCES = ("charge.py", "edges.py", "tristate.py", "seq.py", "ffpower.py", "pulsewidth.py", "states.py",
               "spice.py", "waves.py", "logic.py", "netlist.py", "run.py")


def _sources_hash() -> str:
    h = hashlib.sha256()
    here = Path(__file__).parent
    for f in SIM_SOURCES:
        h.update((here / f).read_bytes())
    return h.hexdigest()


def _key(dut: Dut, probe: Probe, src: str) -> str:
    h = hashlib.sha256(src.encode())
    h.update(json.dumps([probe.kind, list(probe.args)], default=str).encode())
    h.update(Path(dut.netlist).read_bytes())
    h.update(repr((dut.corner, dut.conv)).encode())
    return h.hexdigest()[:20]


def _en_level(ts: str, rel: str, side: dict[str, int]) -> int:
    """The level of ``rel`` at which the output is driven (the three_state expression false)."""
    z = logic.parse(ts)[0]
    on = [v for v in (0, 1) if not z({**side, rel: v})]
    if len(on) != 1:
        raise SiloopError(f"libcheck: {rel} does not switch the output between driven and Z ({ts!r})")
    return on[0]


def simulate(dut: Dut, probe: Probe, work: Path) -> dict:
    """One probe's result (JSON-able, SI units)."""
    a = probe.args
    if probe.kind == "dc":
        ins, outs, tri = a
        return {"rows": states.dc_table(dut, list(ins), list(outs), work, tuple(tri))}
    if probe.kind == "charge":
        rel, out, side, slew, load = a
        return charge.point(dut, rel, out, dict(side), slew * dut.conv.time, load * dut.conv.cap, work)
    if probe.kind == "edges":
        rel, out, side, slew, load = a
        return edges.point(dut, rel, out, dict(side), 0, slew * dut.conv.time, load * dut.conv.cap, work)
    if probe.kind in ("enable", "disable"):
        rel, out, sd, ts = a[:4]
        sides = {v: dict(s) for v, s in sd}
        lvl = _en_level(ts, rel, sides[0])
        if probe.kind == "enable":
            r = tristate.enable_point(dut, rel, out, sides, lvl, a[4] * dut.conv.time, a[5] * dut.conv.cap, work)
        else:
            r = tristate.disable_point(dut, rel, out, sides, lvl, a[4] * dut.conv.time, work)
        return {**r, "en_level": lvl}
    if probe.kind == "clock":
        clk, d, q, slew, load = a
        return seq.clock_point(dut, clk, d, q, slew * dut.conv.time, load * dut.conv.cap, work)
    if probe.kind == "constraint":
        clk, d, q, kind, rise, ds, cs = a
        return {"value": seq.constraint(dut, clk, d, q, kind, rise, ds * dut.conv.time, cs * dut.conv.time, work)}
    if probe.kind == "ffpower":
        clk, d, q, load, slew = a
        return ffpower.point(dut, clk, d, q, slew * dut.conv.time, load * dut.conv.cap, work)
    if probe.kind == "pulse":
        clk, d, q, high, slew = a
        return pulsewidth.min_width(dut, clk, d, q, high, slew * dut.conv.time, work)
    if probe.kind == "states":
        clk, d, q = a
        return {"rows": seq.states(dut, clk, d, q, work)}
    raise SiloopError(f"libcheck: unknown probe kind {probe.kind!r}")


def run(duts: dict[str, Dut], plans: list[CellPlan], jobs: int | None = None,
        quiet: bool = False) -> dict[str, dict[Probe, dict]]:
    """{cell: {probe: result}} for every probe of ``plans`` (cached ones read back)."""
    src = _sources_hash()
    out: dict[str, dict[Probe, dict]] = {p.cell: {} for p in plans}
    todo = []
    for cp in plans:
        dut = duts[cp.cell]
        for pr in cp.probes:
            key = _key(dut, pr, src)
            cache = WORK / "cache" / dut.corner / cp.cell / f"{key}.json"
            if cache.is_file():
                out[cp.cell][pr] = json.loads(cache.read_text())
            else:
                todo.append((cp.cell, dut, pr, key, cache))
    n = pool_size(jobs)

    def one(items):
        cell, dut = items[0][:2]
        work = WORK / "work" / dut.corner / cell / items[0][3]
        if len(items) == 1:
            results = [simulate(dut, items[0][2], work)]
        else:
            results = simulate_charges(dut, [it[2] for it in items], work)
        for (_, _, _, _, cache), res in zip(items, results):
            write_atomic(cache, json.dumps(res))
        return [(cell, it[2], res) for it, res in zip(items, results)]

    done = 0
    with ThreadPoolExecutor(n) as ex:
        futs = [ex.submit(one, g) for g in sorted(_groups(todo), key=lambda g: g[0][2].kind not in ("constraint", "pulse"))]
        for f in as_completed(futs):
            for cell, pr, res in f.result():
                out[cell][pr] = res
                done += 1
                if not quiet:
                    print(f"libcheck: {done}/{len(todo)} {cell} {pr.label}", file=sys.stderr)
    return out


def _groups(todo: list) -> list[list]:
    """The items to simulate, one list per ngspice process: the charge probes of one cell, pin,
    output and side-input state together (their circuit is one, only the drive's ramp and the
    load differ), every other probe alone."""
    groups: dict = {}
    for it in todo:
        cell, dut, pr = it[:3]
        key = (cell, dut.corner, pr.kind, *pr.args[:3]) if pr.kind == "charge" else id(it)
        groups.setdefault(key, []).append(it)
    return list(groups.values())


def simulate_charges(dut: Dut, probes: list[Probe], work: Path) -> list[dict]:
    """The results of charge probes sharing their pin, output and side inputs, in one ngspice run."""
    rel, out, side = probes[0].args[:3]
    if any(p.kind != "charge" or p.args[:3] != (rel, out, side) for p in probes):
        raise SiloopError("libcheck: charge probes of one run must share their pin, output and side inputs")
    return charge.points(dut, rel, out, dict(side), [(p.args[3] * dut.conv.time, p.args[4] * dut.conv.cap)
                                                      for p in probes], work)
