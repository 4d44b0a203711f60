"""Benchmark: the Liberty bench's pin-charge probes, each edge of each point in an ngspice process
of its own (as before issue 65) beside one process for every point of a pin (``charge.points``:
the drive's PWL and the load altered between runs, the kit's models read once).

For each (cell, corner) given, every charge probe of the bench's plan runs both ways; prints the
ngspice CPU-seconds (user + sys of the children) of each way, their ratio, and the largest
relative difference between the charges of the two ways. Nothing is asserted: speed is measured
here, not in a test.

    .venv/bin/python bench/charge_runs.py [typ:sl_inv_1,sl_buf_4 slow:sl_ebuf_8,sl_mux2_1 ...]
"""

from __future__ import annotations

import resource
import sys
import tempfile
import time
from collections import defaultdict
from pathlib import Path

from siloop.build import LIB_DIR, build
from siloop.verify.libcheck import charge, liberty, netlist, spec
from siloop.verify.libcheck import plan as planmod
from siloop.verify.libcheck.bench import our_gds
from siloop.verify.libcheck.edges import T0, step_for
from siloop.verify.libcheck.setup import Conventions, Dut
from siloop.verify.libcheck.spice import Deck, node, pwl, run_transient
from siloop.verify.libcheck import waves

DEFAULT = ("typ:sl_inv_1,sl_buf_4,sl_einv_2", "slow:sl_ebuf_8,sl_mux2_1")


def _children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def one_process_per_edge(dut: Dut, pin: str, out: str, side: dict, slew: float, load: float, work: Path) -> dict:
    """A point as the bench measured it before issue 65: each edge a deck and a process of its own."""
    c, vdd = dut.conv, dut.vdd
    ramp = c.ramp(slew)
    stop = T0 + ramp + charge.AFTER
    res = {}
    for edge, (a, b) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
        deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, c.temp)
        deck.drives = {p: f"DC {v * vdd:g}" for p, v in side.items()}
        deck.drives[pin] = pwl([(0, a), (T0, a), (T0 + ramp, b), (stop, b)])
        deck.loads = {out: load}
        w = run_transient(deck.transient(stop, step_for(ramp), [f"v({node(pin)})", f"i(v{pin.lower()})"]),
                          work / edge)
        q = -waves.integral(w["time"], w[f"i(v{pin.lower()})"], T0, T0 + ramp)
        res[edge] = {"charge": q if edge == "rise" else -q}
    return res


def main(argv: list[str]) -> int:
    build("all", quiet=True)
    work = Path(tempfile.mkdtemp(prefix="charge_runs_"))
    total = {"apart": 0.0, "together": 0.0}
    for arg in argv or DEFAULT:
        corner, cells = arg.split(":")
        lib = liberty.parse((LIB_DIR / f"siloop_{corner}.lib").read_text())
        conv = Conventions.read(lib)
        names = cells.split(",")
        duties = spec.ours(names)
        for cp in planmod.plan(lib, [duties[n] for n in names]):
            nl, ports = netlist.c_netlist(our_gds(cp.cell), cp.cell)
            dut = Dut(cp.cell, corner, nl, tuple(ports), conv)
            groups = defaultdict(list)
            for pr in cp.probes:
                if pr.kind == "charge":
                    groups[pr.args[:3]].append(pr)
            if not groups:
                print(f"{cp.cell} ({corner}): no charge probe (its pins' charge comes with other probes)")
                continue
            cpu = {"apart": 0.0, "together": 0.0}
            worst, runs = 0.0, 0
            for k, ((rel, out, side), prs) in enumerate(groups.items()):
                at = [(p.args[3] * conv.time, p.args[4] * conv.cap) for p in prs]
                t0 = _children_cpu()
                apart = [one_process_per_edge(dut, rel, out, dict(side), s, l, work / f"{cp.cell}_{corner}_{k}_{j}")
                         for j, (s, l) in enumerate(at)]
                t1 = _children_cpu()
                together = charge.points(dut, rel, out, dict(side), at, work / f"{cp.cell}_{corner}_{k}_all")
                t2 = _children_cpu()
                cpu["apart"] += t1 - t0
                cpu["together"] += t2 - t1
                runs += 2 * len(at)
                for a, b in zip(apart, together):
                    for e in ("rise", "fall"):
                        worst = max(worst, abs(a[e]["charge"] - b[e]["charge"]) / abs(a[e]["charge"]))
            for w in cpu:
                total[w] += cpu[w]
            print(f"{cp.cell} ({corner}): {runs} runs apart {cpu['apart']:.1f} CPU-s, {len(groups)} together "
                  f"{cpu['together']:.1f} CPU-s, ratio {cpu['together'] / cpu['apart']:.2f}, "
                  f"largest difference {worst:.1e}", flush=True)
    print(f"all: apart {total['apart']:.1f} CPU-s, together {total['together']:.1f} CPU-s, "
          f"ratio {total['together'] / total['apart']:.2f} ({time.strftime('%Y-%m-%d %H:%M')})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
