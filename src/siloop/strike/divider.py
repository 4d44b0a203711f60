"""`siloop strike div7`: a transistor-level divide-by-7 struck at each Q; recovery from FB_CLK.

The divider is `siloop.ring.divider(7)` (the one definition `siloop ring` checks): K = 4
flip-flops Q[3..0], Q[i] <- Q[i+1], Q[3] <- NOR(Q[R-1..0]) with R = 2; FB_CLK = Q[K-1]. It is
built from RC-extracted cells: the flip-flop named by ``ff`` (``DEFAULT_FF``; its asynchronous
pins tied inactive) and our ``sl_nor<R>_1``. Clock period ``T_CLK``.

Method: a clean run (no strike) gives the state before every rising edge. For each flip-flop,
each polarity and each phase in ``PHASES`` (fraction of the clock period after a rising edge) a
strike of ``charge`` is put, after ``WARM`` cycles, on the node that holds the flip-flop's state
at that moment: from the flip-flop's own strike campaign at the corner, the drain node with the
smallest Qcrit for the stored value and clock level at the strike and the drain polarity (with
the clock high the master latch holds the state, with it low the slave). Q itself is not struck:
behind its output inverter a hit on Q is a glitch, not a changed state. ``charge`` defaults to
twice the largest finite Qcrit of the campaign, so every strike flips the state it hits.
The state sampled before each later edge is compared with the clean run: the first differing
state is the corrupted state. The verdict on each strike is `recovery.judge`'s: recovery counted
in clock edges from the first sample after the strike, by state (first sample in the loop) and
from FB_CLK alone (first sample from which FB_CLK repeats the loop's FB_CLK pattern to the end of
the run, at least one full period); both must be within the longest transient `siloop ring`
computes for N=7. The run fails (`recovery.failures`) when any strike did not change the state,
did not recover, or left the divider stepping otherwise than as defined.
"""

from __future__ import annotations

import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..cores import pool_size
from ..errors import SiloopError
from ..fsio import write_atomic
from ..reportstamp import stamp
from ..ring import Divider, analyse_mode, divider
from ..spice.ngspice import model_lib_line
from . import keys, recovery
from .cellsrc import CellInfo, cell_info
from .corners import Corner, corner as get_corner
from .deck import _run
from .netlist import STRIKE_DIR, extracted, probe_subckt
from .pulse import source
from .report import DOCS

DEFAULT_FF = "sl_dff_1"             # our flip-flop (the kit's sg13g2_dfrbpq_1 can be named for comparison)
N = 7
T_CLK = 2e-9                       # 500 MHz
RAMP = 40e-12
WARM = 7                           # edges before any strike: > the N=7 bound (5) from any start
# strike time after a rising edge, fraction of T_CLK; the last leaves 0.15 T_CLK (3 tau_fall)
# before the state is read (at 0.9 the struck Q was still between levels when sampled)
PHASES = (0.1, 0.35, 0.6, 0.8)
TAU = (5e-12, 100e-12)             # the fastest pulse of the sweep (the worst case for every node)
SAMPLE_BEFORE = 0.05               # sample Q this fraction of T_CLK before each rising edge
# ngspice's largest internal step. The clock ramps and the strike pulse are breakpoints and its
# truncation-error control steps finely through them; between them the circuit is quiet. 50 ps
# gives every sampled Q of the 32 strikes within 5 mV of a 10 ps run (the same states), at a
# third of the CPU.
MAX_STEP = 50e-12


@dataclass(frozen=True)
class Strike:
    ff: int           # flip-flop index i of Q[i]
    polarity: str     # 'n' | 'p'
    phase: float
    node: str         # the struck drain node of the flip-flop (extracted net name)
    site: str         # its drain terminal (the pulse goes there)
    edge: int         # strike in the cycle after this rising edge
    charge: float     # C


def _edge(k: int) -> float:
    return (k + 0.5) * T_CLK


def _bind(ports: tuple[str, ...], conn: dict[str, str]) -> str:
    low = {k.lower(): v for k, v in conn.items()}
    try:
        return " ".join(low[p.lower()] for p in ports)
    except KeyError as exc:
        raise SiloopError(f"divider: port {exc.args[0]} of a cell is not connected") from None


def netlist(d: Divider, ff: str, cor: Corner, n_edges: int, strike: Strike | None) -> tuple[str, list[str]]:
    """The deck of the divider running ``n_edges`` clock edges; and the sample measure names."""
    fi: CellInfo = cell_info(ff)
    if not fi.sequential:
        raise SiloopError(f"{ff} is not a flip-flop")
    nor_name = f"sl_nor{d.r}_1"
    ni = cell_info(nor_name)
    fx, nx_ = extracted(fi), extracted(ni)
    sites = (strike.site,) if strike is not None else ()
    lines = [f"* siloop div{d.n}: {ff} x{d.k} + {nor_name}", model_lib_line(cor.mos),
             f".temp {cor.temp:g}", probe_subckt(fx, "ff_cell", sites), nx_.text,
             f"VVDD VDD 0 {cor.vdd:g}", "VVSS VSS 0 0",
             f"VCLK CLK 0 PULSE(0 {cor.vdd:g} {T_CLK / 2 - RAMP / 2:.6g} {RAMP:g} {RAMP:g} "
             f"{T_CLK / 2 - RAMP:.6g} {T_CLK:.6g})"]
    for pin, val in fi.ties.items():
        lines.append(f"VTIE_{pin} TIE_{pin} 0 {val * cor.vdd:g}")
    for i in range(d.k):
        conn = {fi.data: f"Q{i + 1}" if i < d.k - 1 else "FB", fi.clock: "CLK", fi.q: f"Q{i}",
                "VDD": "VDD", "VSS": "VSS", **{p: f"TIE_{p}" for p in fi.ties}}
        ports = [p for p in fx.ports] + [f"__s{j}" for j in range(len(sites))]
        conn.update({f"__s{j}": f"S{i}_{j}" for j in range(len(sites))})
        lines.append(f"XFF{i} {_bind(tuple(ports), conn)} ff_cell")
    nor_conn = {"VDD": "VDD", "VSS": "VSS", "Y": "FB"}
    nor_conn.update({ni.inputs[j]: f"Q{t}" for j, t in enumerate(d.nor_inputs)})
    lines.append(f"XNOR {_bind(nx_.ports, nor_conn)} {nor_name}")
    if strike is not None:
        site = f"S{strike.ff}_0"
        t = _edge(strike.edge) + strike.phase * T_CLK
        lines.append(source("STRIKE", site, strike.polarity, strike.charge, *TAU, t))
    names, meas = [], []
    for k in range(1, n_edges):
        t = _edge(k) - SAMPLE_BEFORE * T_CLK
        for i in range(d.k):
            names.append(f"q{i}_{k}")
            meas.append(f".meas tran q{i}_{k} FIND v(Q{i}) AT={t:.6g}")
    lines += [f".tran 2p {_edge(n_edges - 1):.6g} 0 {MAX_STEP:g}"] + meas + [".end", ""]
    return "\n".join(lines), names


def simulate(d: Divider, ff: str, cor: Corner, n_edges: int, strike: Strike | None) -> list[int]:
    """States (bit i = Q[i]) sampled before rising edges 1..n_edges-1."""
    text, _ = netlist(d, ff, cor, n_edges, strike)
    res = _run(text, STRIKE_DIR / f"div{d.n}" / "tmp", "div")
    states = []
    for k in range(1, n_edges):
        s = 0
        for i in range(d.k):
            v = res.get(f"q{i}_{k}")
            if v is None:
                raise SiloopError(f"div{d.n}: sample of Q{i} before edge {k} failed")
            if 0.2 * cor.vdd < v < 0.8 * cor.vdd:
                raise SiloopError(f"div{d.n}: Q{i} = {v:.3f} V before edge {k} is not a logic level")
            s |= (v > cor.vdd / 2) << i
        states.append(s)
    return states


def _one(args) -> dict:
    d_n, ff, corner, strike, clean, n_edges = args
    d = divider(d_n)
    got = simulate(d, ff, get_corner(corner), n_edges, strike)
    rec = {"ff": strike.ff, "q": f"Q{strike.ff}", "node": strike.node, "polarity": strike.polarity,
           "drain": "nmos" if strike.polarity == "n" else "pmos", "phase": strike.phase,
           "edge": strike.edge, "charge_fC": strike.charge * 1e15}
    rec.update(recovery.judge(d, got, clean, strike.edge))
    return rec


def campaign_of(ff: str, corner: str, jobs: int | None = None, quiet: bool = True) -> dict:
    """The flip-flop's strike campaign at ``corner`` (cached per job by input hash; never a stale json)."""
    from . import campaign, report
    rec = campaign.run(ff, corner, jobs=jobs, quiet=quiet)
    report.write_json(rec)
    return rec


def stored(polarity: str) -> int:
    """The stored value a drain of ``polarity`` can upset: an NMOS drain pulls a 1 down, a PMOS
    drain pulls a 0 up."""
    return 1 if polarity == "n" else 0


def holding_campaign(ff: str, corner: str, jobs: int | None = None) -> dict:
    """The part of the flip-flop's campaign ``holding_node`` reads: drains of the polarity that
    upsets the stored value (NMOS with Q=1, PMOS with Q=0), about half the jobs. Not written as
    the cell's campaign; its jobs share the campaign's cache."""
    from . import campaign
    q = cell_info(ff).q
    return campaign.run(ff, corner, jobs=jobs, quiet=True,
                        keep=lambda st, pol: st.expected[q] == stored(pol))


def default_charge(camp: dict) -> float:
    """2 x the largest finite Qcrit of the flip-flop's campaign."""
    finite = [r["qcrit_fC"] for r in camp["results"] if r["qcrit_fC"] is not None]
    if not finite:
        raise SiloopError(f"{camp['cell']} ({camp['corner']}): no node upsets below the Qcrit search limit")
    return 2 * max(finite) * 1e-15


def holding_node(camp: dict, q: int, clk: int, polarity: str) -> tuple[str, str, float]:
    """(node, site, Qcrit fC) of the most sensitive drain for stored value q at clock level clk."""
    want = f"Q={q} CLK={clk}"
    hits = [r for r in camp["results"] if r["state"] == want and r["polarity"] == polarity
            and r["qcrit_fC"] is not None]
    if not hits:
        raise SiloopError(f"{camp['cell']}: no {polarity}-drain node upsets in state {want}")
    r = min(hits, key=lambda r: r["qcrit_fC"])
    return r["node"], r["site"], r["qcrit_fC"]


def run(corner: str = "typ", ff: str = DEFAULT_FF, jobs: int | None = None, quiet: bool = False,
        charge_fc: float | None = None, phases=PHASES, n: int = N, report_dir: Path | None = DOCS) -> dict:
    """Strike each flip-flop of div`n` at every phase; the record goes to build/strike/div`n`/ and
    its markdown to `report_dir` (docs/reports/strike by default; None: build/strike/div`n`/ only,
    as a test with fewer phases does, so the committed report stays the full run's)."""
    t0 = time.perf_counter()
    d, cor = divider(n), get_corner(corner)
    mode = analyse_mode(d)
    if charge_fc is None:            # 2 x the largest Qcrit of any node: the whole campaign
        camp = campaign_of(ff, corner, jobs=jobs)
        charge = default_charge(camp)
    else:                            # only the drains that can hold the state are struck
        camp = holding_campaign(ff, corner, jobs=jobs)
        charge = charge_fc * 1e-15
    n_edges = WARM + n + mode.longest_transient + n + 2
    clean = simulate(d, ff, cor, n_edges, None)
    warm = clean[WARM - 1:]
    if not all(s in set(mode.loop) for s in warm):
        raise SiloopError(f"div{n}: the unstruck divider is not in its loop after {WARM} edges: "
                          f"{[d.fmt(s) for s in clean]}")
    strikes = []
    for i in range(d.k):
        for pol in ("n", "p"):
            want = stored(pol)
            # clean[k] is the state before edge k+1, i.e. during the cycle after edge k
            e = next(k for k in range(WARM, WARM + n) if (clean[k] >> i) & 1 == want)
            for ph in phases:
                node, site, _ = holding_node(camp, want, 1 if ph < 0.5 else 0, pol)
                strikes.append(Strike(ff=i, polarity=pol, phase=ph, node=node, site=site, edge=e, charge=charge))
    args = [(n, ff, corner, s, clean, n_edges) for s in strikes]
    out = []
    with ProcessPoolExecutor(max_workers=max(1, min(pool_size(jobs), len(args)))) as ex:
        for j, rec in enumerate(ex.map(_one, args), 1):
            out.append(rec)
            if not quiet:
                print(f"[{j}/{len(args)}] div{n} {corner} Q{rec['ff']} {rec['drain']} phase "
                      f"{rec['phase']:g}: {'corrupted ' + rec['corrupted_state'] if rec['corrupted'] else 'not corrupted'}, "
                      f"recovery {rec['cycles_state']}/{rec['cycles_fb_clk']} (state/FB_CLK), bound {rec['bound']}",
                      file=sys.stderr)
    rec = {"divider": n, "K": d.k, "R": d.r, "ff": ff, "nor": f"sl_nor{d.r}_1", "corner": corner,
           "clock_hz": 1 / T_CLK, "tau_ps": [t * 1e12 for t in TAU], "charge_fC": charge * 1e15,
           "phases": list(phases),
           "bound": mode.longest_transient, "loop": [d.fmt(s) for s in mode.loop],
           "clean": [d.fmt(s) for s in clean], "strikes": out, "seconds": time.perf_counter() - t0,
           "key": keys.divider(n, corner, ff, f"sl_nor{d.r}_1", charge_fc, phases),
           "command": _command(n, corner, ff, charge_fc, phases)}
    write_atomic(STRIKE_DIR / f"div{n}" / f"{corner}.json", json.dumps(rec, indent=1) + "\n")
    md = (report_dir or STRIKE_DIR / f"div{n}") / f"div{n}_{corner}.md"
    write_atomic(md, markdown(rec))
    return rec


def _command(n: int, corner: str, ff: str, charge_fc, phases) -> str:
    """The command line that makes this run, or the call when the command line cannot say it."""
    if n == N and ff == DEFAULT_FF and tuple(phases) == PHASES:
        return f"siloop strike div{n} --corner {corner}" + (f" --charge {charge_fc:g}" if charge_fc else "")
    return (f"siloop.strike.divider.run({corner!r}, ff={ff!r}, charge_fc={charge_fc!r}, "
            f"phases={tuple(phases)!r}, n={n})")


def markdown(rec: dict) -> str:
    L = [f"# div{rec['divider']} strike recovery ({rec['corner']})", "",
         f"Divide-by-{rec['divider']} of `siloop.ring.divider({rec['divider']})`: K={rec['K']} x {rec['ff']} "
         f"(RC-extracted) + {rec['nor']}, clock {rec['clock_hz'] / 1e6:.0f} MHz. Each flip-flop's state struck with "
         f"{rec['charge_fC']:.0f} fC (tau {rec['tau_ps'][0]:g}/{rec['tau_ps'][1]:g} ps) on an NMOS drain (Q=1) or "
         f"PMOS drain (Q=0), at phases {', '.join(f'{p:g}' for p in rec.get('phases', PHASES))} of the period after a rising edge; "
         f"the node struck is the one holding the state then (clock high: master, low: slave), the drain with "
         f"the smallest Qcrit for that stored value and clock level in `siloop strike {rec['ff']}` (Q itself, "
         f"behind the output inverter, only glitches). "
         f"Recovery in clock edges from the first sample after the strike (by state / from FB_CLK alone); "
         f"bound = longest transient of `siloop ring` for N={rec['divider']}: {rec['bound']}.", "",
         "| Q | node struck | drain | phase | corrupted state | cycles (state) | cycles (FB_CLK) | bound | recovered |",
         "|---|---|---|---|---|---|---|---|---|"]
    for x in rec["strikes"]:
        L.append(f"| {x['q']} | {x['node']} | {x['drain']} | {x['phase']:g} | {x['corrupted_state'] or 'not corrupted'} | "
                 f"{x['cycles_state']} | {x['cycles_fb_clk']} | {x['bound']} | {'yes' if x['recovered'] else 'NO'} |")
    return stamp("\n".join(L) + "\n", rec["command"], rec["key"])


def summary(rec: dict) -> str:
    s = rec["strikes"]
    bad = sum(not x["recovered"] for x in s)
    cor = sum(x["corrupted"] for x in s)
    by_state, by_fb = recovery.worst(rec)
    return (f"div{rec['divider']} {rec['corner']}: {len(s)} strikes of {rec['charge_fC']:.0f} fC, "
            f"{cor} corrupted the state, worst recovery {by_state}/{by_fb} clock edges (state/FB_CLK; "
            f"bound {rec['bound']}), {bad} not recovered; wrote "
            f"{STRIKE_DIR / ('div%d' % rec['divider']) / (rec['corner'] + '.json')}")
