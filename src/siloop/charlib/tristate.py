"""Tristate arcs: enable (Z -> driven) and disable (driven -> Z) tables.

Enable: per (slew, load) point the output is first driven to the opposite value, disabled (it
floats there on its load), the data inputs are set for the new value, and the enable pin then
ramps with the point's slew: delay 50 %-50 %, transition and internal energy of the output
edge (its leakage taken in the settled state before the disable); both output edges in one
point. The enable pin's disabling ramps have the point's slew
too, and give its capacitance for that direction.

Disable: the output is held at VDD/2 by a voltage source, so the load plays no part; the
disable time is from the enable pin's 50 % crossing to the output current falling to 10 %
of its driven value. The table is flat in load (one simulation per slew, copied across the
loads). A released output does not move by itself, so its transition tables (which STA tools
expect on every arc) hold the release time instead: the output current falling from 90 % to
10 % of its driven value.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError
from siloop.charlib import measure, settle as settling
from siloop.charlib.arcs import Arc, tristate_data_sides
from siloop.charlib.bench import Point, const, node, simulate
from siloop.charlib.corners import Corner
from siloop.charlib.model import CellModel
from siloop.charlib.nldm import EPS, Grid, T0, empty_tables, point_error, run_table, store_edge
from siloop.charlib.thresholds import Thresholds

FAST = 20e-12        # ramp of the preparatory (unmeasured) input moves (s)
OFF_FRACTION = 0.1   # disabled: output current below 10 % of its driven value


def _steps(pts, t: float, ramp: float, v_from: float, v_to: float):
    if v_from != v_to:
        pts += [(t, v_from), (t + ramp, v_to)]


def enable_tables(model: CellModel, corner: Corner, thr: Thresholds, arc: Arc, grid: Grid,
                  work: Path) -> dict:
    vdd = corner.vdd
    sides = tristate_data_sides(model, arc)
    en = 0 if model.three_state[arc.out] and _dis(model, arc, sides[1], 1) else 1
    dis = 1 - en
    idir = "rise" if en else "fall"
    odirs: dict[str, str] = {}

    def build(i: int, j: int, wt: settling.Waits):
        s, c = grid.slews[i], grid.loads[j]
        ramp = thr.ramp(s)
        # phases: drive opposite -> disable -> set data -> enable (measure); twice
        waves = {p: [(0.0, sides[0][p] * vdd)] for p in sides[0]}
        waves[arc.pin] = [(0.0, en * vdd)]
        t = T0
        windows, disables, meas, edges = {}, {}, [], []
        for k, target in enumerate((1, 0)):
            before = sides[1 - target]
            for p in before:                       # drive the opposite value
                _steps(waves[p], t, FAST, waves[p][-1][1], before[p] * vdd)
            t += FAST + (wt.first if k == 0 else wt.between)
            _steps(waves[arc.pin], t, ramp, waves[arc.pin][-1][1], dis * vdd)   # disable
            disables[f"p{i}_{j}{'ab'[k]}x"] = (t, t + ramp)
            t += ramp + 0.2e-9
            for p in sides[target]:                # set the data for the new value
                _steps(waves[p], t, FAST, waves[p][-1][1], sides[target][p] * vdd)
            t += FAST + 0.3e-9
            t_en = t
            _steps(waves[arc.pin], t, ramp, waves[arc.pin][-1][1], en * vdd)     # enable
            t += ramp + (wt.last if k == 1 else wt.between)
            tag = f"p{i}_{j}{'ab'[k]}"
            odir = "rise" if target else "fall"
            windows[tag] = (t_en - EPS, t - EPS, odir, disables[f"p{i}_{j}{'ab'[k]}x"][0])
            odirs[tag] = odir
            edges.append(settling.Edge(tag, t_en - EPS, t - EPS, arc.out, vdd if target else 0.0))
        for tag, (tf, tt, odir, t_dis) in windows.items():
            meas += measure.edge_lines(tag, arc.pin, idir, arc.out, odir, tf, tt, vdd, thr,
                                       ramp=(tf + EPS, tf + EPS + ramp),
                                       quiet=(t_dis - measure.QUIET, t_dis))
        for tag in (f"p{i}_{j}ax", f"p{i}_{j}bx"):
            meas += measure.edge_lines(tag, arc.pin, "", None, "", 0, 0, vdd, thr, delay=False,
                                       energy=False, ramp=disables[tag])
        loads = {o: (c if o == arc.out else grid.loads[0]) for o in model.outputs}
        return Point(waves, loads, t + 0.1e-9, meas), edges

    name = f"enable_{arc.pin}_{arc.out}".lower()
    res, used, log = run_table(model, corner, grid, build, work, name)
    tab = empty_tables(grid)
    charges = {"rise": [], "fall": []}
    for i in range(len(grid.slews)):
        for j in range(len(grid.loads)):
            for tag_k in "ab":
                tag = f"p{i}_{j}{tag_k}"
                odir, e = odirs[tag], used[tag]
                fail = lambda what: point_error(model, corner, f"{arc.label} (output {odir})", i, j, grid,
                                                what, log(i))
                store_edge(tab, res, tag, (e.t_from, e.t_to), odir, i, j, grid, vdd, thr, fail)
                q = measure.charge(res, tag)
                if q is None:
                    raise fail("input charge")
                charges[idir].append(abs(q))
                q = measure.charge(res, tag + "x")
                if q is None:
                    raise point_error(model, corner, f"{arc.label} (disabling)", i, j, grid, "input charge", log(i))
                charges["fall" if en else "rise"].append(abs(q))
    tab["pin_charge"] = charges
    return tab


def _dis(model: CellModel, arc: Arc, side: dict[str, int], lvl: int) -> bool:
    from siloop.charlib.arcs import disabled
    return disabled(model, arc.out, {**side, arc.pin: lvl})


def disable_tables(model: CellModel, corner: Corner, thr: Thresholds, arc: Arc, grid: Grid,
                   work: Path) -> dict:
    vdd = corner.vdd
    sides = tristate_data_sides(model, arc)
    en = 0 if _dis(model, arc, sides[1], 1) else 1
    dis = 1 - en
    idir = "rise" if dis else "fall"

    points = []
    for i, s in enumerate(grid.slews):
        ramp = thr.ramp(s)
        for k, driven in enumerate((0, 1)):      # cell_rise: released from 0; cell_fall: from 1
            waves = {p: const(v * vdd) for p, v in sides[driven].items()}
            t_dis = T0 + 0.5e-9
            waves[arc.pin] = [(0.0, en * vdd), (t_dis, en * vdd), (t_dis + ramp, dis * vdd)]
            tag = f"s{i}{'rf'[k]}"
            h = thr.delay * vdd
            iz = f"i(vh{'x'}_{arc.out})".lower()
            meas = [f"meas tran {tag}_i0 FIND {iz} AT={t_dis - EPS:.6g}",
                    f"let {tag}_thr = {OFF_FRACTION} * {tag}_i0",
                    f"let {tag}_on = {1 - OFF_FRACTION} * {tag}_i0",
                    f"meas tran {tag}_d TRIG v({node(arc.pin)}) VAL={h:.6g} TD={t_dis - EPS:.6g} "
                    f"{'RISE' if dis else 'FALL'}=1 TARG {iz} VAL=$&{tag}_thr TD={t_dis - EPS:.6g} CROSS=1",
                    f"meas tran {tag}_t TRIG {iz} VAL=$&{tag}_on TD={t_dis - EPS:.6g} CROSS=1 "
                    f"TARG {iz} VAL=$&{tag}_thr TD={t_dis - EPS:.6g} CROSS=1"]
            points.append(Point(waves, {o: grid.loads[0] for o in model.outputs},
                                t_dis + ramp + 2e-9, meas))
    name = f"disable_{arc.pin}_{arc.out}".lower()
    res = simulate(model, corner, points, work, name, holds={arc.out: vdd / 2}, klu=True)
    log = Path(work) / f"{name}.out"
    n, m = len(grid.slews), len(grid.loads)
    keys = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
    tab = {key: [[0.0] * m for _ in range(n)] for pair in keys for key in pair}
    for i in range(n):
        for k, (key, tkey) in enumerate(keys):
            d, t = res.get(f"s{i}{'rf'[k]}_d"), res.get(f"s{i}{'rf'[k]}_t")
            if d is None or t is None:
                raise SiloopError(f"{model.name} ({corner.name}) arc {arc.label} ({idir} {arc.pin}) point "
                                  f"slew={grid.slews[i] * 1e9:.4g} ns: disable time not measured (log: {log})")
            tab[key][i] = [d] * m
            tab[tkey][i] = [abs(t)] * m
    return tab
