"""NLDM tables of one input->output arc: every (slew, load) point in two ngspice runs.

Each point holds the side inputs, ramps the related pin up at ``T0`` and back down once the
output has settled, so one point gives both output edges: delay, transition, internal energy
and the input pin's charge (for pin capacitance). How long each edge waits to settle is
charlib/settle.py's (the first slew row as long as ever, the others as long as its edges ask).
A failed measure raises SiloopError naming the cell, arc and point.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from siloop.errors import SiloopError
from siloop.charlib import measure, settle as settling
from siloop.charlib.arcs import Arc
from siloop.charlib.bench import Point, const, simulate
from siloop.charlib.corners import Corner
from siloop.charlib.model import CellModel
from siloop.charlib.thresholds import Thresholds

T0 = 0.2e-9            # first edge starts (s)
EPS = 5e-12            # windows open this long before an edge starts


@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...]        # Liberty input transitions (s)
    loads: tuple[float, ...]        # external output capacitance (F)


def toggle(v0: float, v1: float, starts: list[float], ramp: float):
    """PWL points starting at v0 and toggling between v0 and v1 at each start (ramp long)."""
    pts, lvl = [(0.0, v0)], v0
    for t in starts:
        nxt = v1 if lvl == v0 else v0
        pts += [(t, lvl), (t + ramp, nxt)]
        lvl = nxt
    return pts


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def empty_tables(grid: Grid) -> dict:
    return {k: [[0.0] * len(grid.loads) for _ in grid.slews] for k in TABLES}


def store_edge(tab: dict, res: dict, tag: str, window: tuple[float, float], odir: str, i: int, j: int,
               grid: Grid, vdd: float, thr: Thresholds, fail) -> None:
    """Delay, transition and energy of one measured output edge into tab[...][i][j];
    ``fail(what)`` builds the error raised for a failed measure."""
    d, t = measure.get(res, tag, "d"), measure.get(res, tag, "t")
    e = measure.energy(res, tag, *window, vdd, grid.loads[j])
    for what, val in (("delay", d), ("transition", t), ("energy", e)):
        if val is None:
            raise fail(what)
    tab.setdefault(f"cell_{odir}", [[0.0] * len(grid.loads) for _ in grid.slews])[i][j] = d
    tab.setdefault(f"{odir}_transition", [[0.0] * len(grid.loads) for _ in grid.slews])[i][j] = thr.liberty_slew(t)
    tab.setdefault(f"{odir}_power", [[0.0] * len(grid.loads) for _ in grid.slews])[i][j] = e


def point_error(model: CellModel, corner: Corner, arc_label: str, i: int, j: int, grid: Grid,
                what: str, log: Path) -> SiloopError:
    return SiloopError(f"{model.name} ({corner.name}) arc {arc_label} point slew="
                       f"{grid.slews[i] * 1e9:.4g} ns load={grid.loads[j] * 1e12:.4g} pF: "
                       f"measure {what} failed (log: {log})")


def run_table(model: CellModel, corner: Corner, grid: Grid, build: settling.Build, work: Path, name: str):
    """settle.simulate_table with the ngspice runs named ``<name>_<r0|rows|full>`` in ``work``;
    returns (measures, edges as simulated, the log of slew row i)."""
    res, used = settling.simulate_table(grid.loads, len(grid.slews), build,
                                        lambda pts, sfx: simulate(model, corner, pts, work, f"{name}_{sfx}", klu=True),
                                        corner.vdd)
    return res, used, lambda i: Path(work) / f"{name}_{'r0' if i == 0 else 'rows'}.out"


def characterise_arc(model: CellModel, corner: Corner, thr: Thresholds, arc: Arc, grid: Grid,
                     work: Path, out_dir_first: str | None = None,
                     side: dict[str, int] | None = None) -> dict:
    """Tables for a combinational (or tristate data) arc.

    Returns {'cell_rise','cell_fall','rise_transition','fall_transition','rise_power',
    'fall_power'} as [slew][load] lists in s / J, and 'pin_charge': {'rise': [...], 'fall': [...]}
    (C, one per point). ``side`` overrides the arc's side inputs.
    """
    vdd = corner.vdd
    side = dict(arc.side) if side is None else side
    first_out = out_dir_first or ("rise" if arc.sense == "positive_unate" else "fall")
    second_out = "fall" if first_out == "rise" else "rise"
    windows = {}                              # tag -> (output direction, input direction)

    def build(i: int, j: int, w: settling.Waits):
        s, c = grid.slews[i], grid.loads[j]
        ramp = thr.ramp(s)
        t1 = T0 + ramp + w.between
        t_end = t1 + ramp + w.last
        waves = {p: const(v * vdd) for p, v in side.items()}
        waves[arc.pin] = toggle(0.0, vdd, [T0, t1], ramp)
        a, b = f"p{i}_{j}a", f"p{i}_{j}b"
        win = {a: (T0 - EPS, t1 - EPS, first_out, "rise"), b: (t1 - EPS, t_end - EPS, second_out, "fall")}
        windows.update({k: w[2:] for k, w in win.items()})
        meas = measure.edge_lines(a, arc.pin, "rise", arc.out, first_out, *win[a][:2], vdd, thr,
                                  ramp=(T0, T0 + ramp))
        meas += measure.edge_lines(b, arc.pin, "fall", arc.out, second_out, *win[b][:2], vdd, thr,
                                   ramp=(t1, t1 + ramp))
        loads = {o: (c if o == arc.out else grid.loads[0]) for o in model.outputs}
        edges = [settling.Edge(k, x[0], x[1], arc.out, vdd if x[2] == "rise" else 0.0) for k, x in win.items()]
        return Point(waves, loads, t_end, meas), edges

    name = f"nldm_{arc.pin}_{arc.out}_{arc.ttype}_{arc.sense[:3]}".lower()
    res, used, log = run_table(model, corner, grid, build, work, name)
    tab = empty_tables(grid)
    charges = {"rise": [], "fall": []}
    for i in range(len(grid.slews)):
        for j in range(len(grid.loads)):
            for tag in "ab":
                key = f"p{i}_{j}{tag}"
                odir, idir = windows[key]
                edge = used[key]
                fail = lambda what: point_error(model, corner, f"{arc.label} ({idir} {arc.pin})", i, j,
                                                grid, what, log(i))
                store_edge(tab, res, key, (edge.t_from, edge.t_to), odir, i, j, grid, vdd, thr, fail)
                q = measure.charge(res, key)
                if q is None:
                    raise fail("input charge")
                charges[idir].append(abs(q))
    tab["pin_charge"] = charges
    return tab
