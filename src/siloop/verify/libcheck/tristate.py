"""Tristate enable and disable at one table point, as the Liberty's tristate arcs define them.

Enable (Z -> driven): the output is driven to one level, released by the enable pin (ramp of the
point's slew), the data inputs are set for the other level while it floats on its load, and the
enable pin then ramps back with the point's slew: delay (enable at its threshold to the output
at its own), transition and internal energy of that output edge, as for any edge (``edges``).
Both output edges in one run.

Disable (driven -> Z): the output is held at VDD / 2 by a source, so the load plays no part;
the disable time runs from the enable pin's delay threshold to the source's current falling to
``OFF`` of its driven value, the release time (the transition the file holds for a released
output) from ``1 - OFF`` to ``OFF`` of it. ``cell_rise`` is the release from a driven 0,
``cell_fall`` from a driven 1.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError

from . import waves
from .edges import QUIET, T0, WAIT0, WAIT_PER_F, energy, step_for
from .setup import Dut
from .spice import Deck, node, pwl, run_transient

OFF = 0.1
DATA_RAMP = 50e-12


def enable_point(dut: Dut, en_pin: str, out: str, sides: dict[int, dict[str, int]], en_level: int,
                 slew: float, load: float, work: Path) -> dict[str, dict]:
    """{'rise'/'fall' of the *output*: {'delay', 'transition', 'energy', 'charge' (enable pin, its
    enabling edge), 'charge_off' (its disabling edge)}}. ``sides[v]`` drives the output to v."""
    c, vdd = dut.conv, dut.vdd
    ramp = c.ramp(slew)
    wait = WAIT0 + WAIT_PER_F * load
    on, off = en_level * vdd, (1 - en_level) * vdd
    data = sorted({p for s in sides.values() for p in s})
    # phases per output edge: from the driven level ``v0`` release, set the data for 1 - v0, enable
    en_w, data_w, marks = [(0.0, on)], {p: [(0.0, sides[0][p] * vdd)] for p in data}, []
    t = T0
    for v0 in (0, 1):
        v1 = 1 - v0
        en_w += [(t, on), (t + ramp, off)]
        t_data = t + ramp + 0.5e-9
        for p in data:
            data_w[p] += [(t_data, sides[v0][p] * vdd), (t_data + DATA_RAMP, sides[v1][p] * vdd)]
        t_en = t_data + DATA_RAMP + 1.0e-9
        en_w += [(t_en, off), (t_en + ramp, on)]
        marks.append((v1, t, t_en))
        t = t_en + ramp + wait
    deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, dut.conv.temp)
    deck.drives = {p: pwl(w + [(t, w[-1][1])]) for p, w in data_w.items()}
    deck.drives[en_pin] = pwl(en_w + [(t, en_w[-1][1])])
    deck.loads = {out: load}
    vecs = [f"v({node(en_pin)})", f"v({node(out)})", "i(vvdd)", "i(vvss)", f"i(v{en_pin.lower()})"]
    w = run_transient(deck.transient(t, step_for(ramp), vecs), work)
    tt, ven, vout = w["time"], w[f"v({node(en_pin)})"], w[f"v({node(out)})"]
    res = {}
    for k, (v1, t_off, t_en) in enumerate(marks):
        end = marks[k + 1][1] if k + 1 < len(marks) else t
        rising = v1 == 1
        if abs(waves.level_at(tt, vout, end) - v1 * vdd) > 0.01 * vdd:
            raise SiloopError(f"libcheck: {dut.cell} enable {en_pin}->{out}: output not at {v1} by the end "
                              f"of its window (slew {slew:.3g} s, load {load:.3g} F)")
        t_in = waves.cross(tt, ven, c.delay_in * vdd, en_level == 1, t_en, en_pin)
        t_out = waves.cross(tt, vout, c.delay_out * vdd, rising, t_en, out)
        lo = waves.cross(tt, vout, (c.slew_lo if rising else c.slew_hi) * vdd, rising, t_en, out)
        hi = waves.cross(tt, vout, (c.slew_hi if rising else c.slew_lo) * vdd, rising, t_en, out)
        q_on = -waves.integral(tt, w[f"i(v{en_pin.lower()})"], t_en, t_en + ramp)
        q_off = -waves.integral(tt, w[f"i(v{en_pin.lower()})"], t_off, t_off + ramp)
        res["rise" if rising else "fall"] = {
            "delay": t_out - t_in, "transition": (hi - lo) / c.derate,
            "energy": energy(w, t_en, end, vdd, load),
            "charge": abs(q_on), "charge_off": abs(q_off)}
    return res


def disable_point(dut: Dut, en_pin: str, out: str, sides: dict[int, dict[str, int]], en_level: int,
                  slew: float, work: Path) -> dict[str, dict]:
    """{'cell_rise' (released from 0) / 'cell_fall' (from 1): {'delay', 'transition'}}."""
    c, vdd = dut.conv, dut.vdd
    ramp = c.ramp(slew)
    res = {}
    for v0, key in ((0, "cell_rise"), (1, "cell_fall")):
        t_dis = T0 + 0.5e-9
        stop = t_dis + ramp + 2e-9
        deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, dut.conv.temp)
        deck.drives = {p: f"DC {v * vdd:g}" for p, v in sides[v0].items()}
        deck.drives[en_pin] = pwl([(0, en_level * vdd), (t_dis, en_level * vdd),
                                   (t_dis + ramp, (1 - en_level) * vdd), (stop, (1 - en_level) * vdd)])
        deck.holds = {out: vdd / 2}
        hv = f"i(vh{out.lower()})"
        w = run_transient(deck.transient(stop, step_for(ramp), [f"v({node(en_pin)})", hv]),
                          Path(work) / key)
        tt, i = w["time"], w[hv]
        i0 = waves.mean(tt, i, t_dis - QUIET, t_dis)
        if abs(i0) < 1e-7:
            raise SiloopError(f"libcheck: {dut.cell} {out} drives no current before its disable ({i0:.3g} A)")
        s = i / i0                        # 1 while driven, 0 once released
        t_in = waves.cross(tt, w[f"v({node(en_pin)})"], c.delay_in * vdd, en_level == 0, t_dis, en_pin)
        t_off = waves.cross(tt, s, OFF, False, t_dis, f"{out} current")
        t_on = waves.cross(tt, s, 1 - OFF, False, t_dis, f"{out} current")
        res[key] = {"delay": t_off - t_in, "transition": t_off - t_on}
    return res
