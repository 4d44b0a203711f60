"""One ngspice run holding many copies of a cell, each struck with its own charge and tau.

A copy is a subcircuit instance whose strike site is brought out as a port; all copies of a
run share the supplies and the input sources (they are in the same state), each output has its
own ``OUT_LOAD``. Starting ngspice and loading the PSP models costs more than simulating a
small cell, so a bisection step evaluates all its trial charges for all taus in one run.

Upset criterion: combinational cell: an output crosses VDD/2 after the strike (the glitch
would propagate); sequential cell: the stored value at Q is flipped at the end of the watch
window, when the pulse has long decayed (the flip persists).
"""

from __future__ import annotations

import hashlib
import os
import shutil
import threading
from dataclasses import dataclass
from pathlib import Path

from ..errors import SiloopError
from ..spice.ngspice import model_lib_line, run_ngspice
from .cellsrc import CellInfo
from .corners import Corner
from .netlist import STRIKE_DIR, Extracted, probe_subckt
from .nodes import DrainNode
from .pulse import source
from .states import State

OUT_LOAD = 2e-15      # F on each output: about one minimum inverter input (sl_inv_1, 0.74/1.12 um)
T_STEP_MAX = 2e-12    # s: resolves the 5 ps rise


@dataclass(frozen=True)
class Trial:
    q: float              # C
    tr: float
    tf: float


def _header(ex: Extracted, corner: Corner, sub: str, title: str) -> list[str]:
    return [f"* siloop strike: {title}", model_lib_line(corner.mos), f".temp {corner.temp:g}",
            sub, f"VVDD VDD 0 {corner.vdd:g}", "VVSS VSS 0 0"]


def _pins(ex: Extracted, info: CellInfo, k: int, suffix: str, extra: list[str]) -> str:
    """Instance pins bound by name: inputs to PIN+suffix, outputs to PIN_k, rails shared."""
    outs = {o.lower() for o in info.outputs}
    ins = {i.lower(): i for i in info.inputs}
    pins = []
    for p in ex.ports:
        pl = p.lower()
        if pl in ("vdd", "vss"):
            pins.append(pl.upper())
        elif pl in ins:
            pins.append(ins[pl] + suffix)
        elif pl in outs:
            pins.append(f"{p}_{k}")
        else:
            pins.append(f"nc_{p}_{k}")
    return " ".join(pins + extra)


def _run(text: str, work_root: Path, name: str) -> dict:
    key = hashlib.sha256(text.encode()).hexdigest()[:16]
    work = work_root / f"run_{key}_{os.getpid()}_{threading.get_ident()}"    # one folder per worker
    res = run_ngspice(text, work, name=name)
    shutil.rmtree(work, ignore_errors=True)      # kept only when ngspice failed (the log is there)
    return res


def probe(ex: Extracted, info: CellInfo, corner: Corner, sts: list[State],
          nodes: dict[str, DrainNode]) -> dict[str, dict[str, float]]:
    """Voltage of every drain node at the strike time, per state label."""
    sites = [dn.nmos or dn.pmos for dn in nodes.values()]
    sub = probe_subckt(ex, "probe_cell", tuple(sites))
    lines = _header(ex, corner, sub, f"{info.name} node voltages")
    t_end = max(s.t_strike for s in sts) + 20e-12
    meas = []
    for k, st in enumerate(sts):
        lines += st.sources(info, corner.vdd, suffix=f"_{k}")
        extra = [f"n{k}_{i}" for i in range(len(sites))]
        lines.append(f"X{k} {_pins(ex, info, k, f'_{k}', extra)} probe_cell")
        for o in info.outputs:
            lines.append(f"CL{o}_{k} {o}_{k} 0 {OUT_LOAD:g}")
        for i in range(len(sites)):
            meas.append(f".meas tran v_{k}_{i} FIND v(n{k}_{i}) AT={st.t_strike:.6g}")
    lines += [f".tran 5p {t_end:.6g}"] + meas + [".end", ""]
    res = _run("\n".join(lines), STRIKE_DIR / info.name / "tmp", "probe")
    out: dict[str, dict[str, float]] = {}
    for k, st in enumerate(sts):
        out[st.label] = {}
        for i, net in enumerate(nodes):
            v = res.get(f"v_{k}_{i}")
            if v is None:
                raise SiloopError(f"{info.name}: node voltage of {net} in state {st.label} not measured")
            out[st.label][net] = v
    return out


def strike(ex: Extracted, info: CellInfo, corner: Corner, st: State, site: str, polarity: str,
           trials: list[Trial], c_add: float = 0.0) -> list[bool]:
    """Simulate every trial (one copy each); True where the cell is upset."""
    if not trials:
        return []
    sub = probe_subckt(ex, "struck_cell", (site,))
    lines = _header(ex, corner, sub, f"{info.name} {st.label} {site} {polarity}")
    lines += st.sources(info, corner.vdd)
    meas = []
    half = corner.vdd / 2
    watched = list(st.expected)
    for k, t in enumerate(trials):
        lines.append(f"X{k} {_pins(ex, info, k, '', [f's_{k}'])} struck_cell")
        for o in info.outputs:
            lines.append(f"CL{o}_{k} {o}_{k} 0 {OUT_LOAD:g}")
        if c_add:
            lines.append(f"CADD_{k} s_{k} 0 {c_add:g}")
        lines.append(source(f"S_{k}", f"s_{k}", polarity, t.q, t.tr, t.tf, st.t_strike))
        for o in watched:
            if st.sequential:
                meas.append(f".meas tran m_{k}_{o.lower()} FIND v({o}_{k}) AT={st.t_end:.6g}")
            else:
                fn = "MIN" if st.expected[o] else "MAX"
                meas.append(f".meas tran m_{k}_{o.lower()} {fn} v({o}_{k}) "
                            f"FROM={st.t_strike:.6g} TO={st.t_end:.6g}")
    lines += [f".tran 1p {st.t_end + 20e-12:.6g} 0 {T_STEP_MAX:g}"] + meas + [".end", ""]
    res = _run("\n".join(lines), STRIKE_DIR / info.name / "tmp", "strike")
    upset = []
    for k in range(len(trials)):
        hit = False
        for o in watched:
            v = res.get(f"m_{k}_{o.lower()}")
            if v is None:
                raise SiloopError(f"{info.name}: ngspice measure of {o} (copy {k}) failed")
            hit |= (v < half) if st.expected[o] else (v > half)
        upset.append(hit)
    return upset
