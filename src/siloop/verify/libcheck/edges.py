"""One table point of an input -> output arc: both input edges in one run, measured in Python.

The related pin starts at ``start`` (the DC operating point of the side inputs), ramps to the
other level at ``T0``, waits, and ramps back; each ramp is linear over the Liberty slew's 0-100 %
time (``Conventions.ramp``). Per input edge:

- delay: input crossing its delay threshold to the output crossing its own;
- transition: the output between the slew thresholds, divided by the derate;
- internal energy: VDD x (the charge drawn from VDD + the charge returned into VSS) / 2, less
  the load's C VDD^2 / 2, each charge less the quiescent current (averaged over ``QUIET`` just
  before the edge) times the window; the window runs from the ramp's start to the end of the
  wait. This is the definition the library's tables state (charlib/measure.py's docstring,
  read, not imported): the load's switching energy is the tools' own;
- pin charge: the charge the related pin's source delivers while its ramp lasts, over VDD
  (the pin's capacitance for that edge).

The wait after each ramp starts at ``WAIT0 + WAIT_PER_F x load`` and doubles (up to ``TRIES``
times) until the output is within ``SETTLED`` of its rail and the supply current back within
``QUIET_I`` of its quiescent value at the window's end: an edge that has not settled is never
measured.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError

from . import waves
from .setup import Dut
from .spice import Deck, node, pwl, run_transient

T0 = 0.3e-9            # first edge (the run starts from the DC operating point)
QUIET = 0.1e-9         # quiescent current averaged over this long before an edge
WAIT0 = 1.5e-9
WAIT_PER_F = 60e-9 / 1e-12
SETTLED = 5e-4         # of VDD: an output this far short of its rail on 0.3 pF misses 0.1 fJ,
                       # 2 % of a 4 fJ internal energy (the energy is the small difference of
                       # the supply charge and the load's C VDD^2 / 2)
QUIET_I = 2e-6         # A: the supply current this close to its quiescent value
TRIES = 3
POINTS_PER_RAMP = 10   # largest time step: the ramp's 1/10, and at most MAX_STEP
MAX_STEP = 25e-12


def step_for(ramp: float) -> float:
    return min(ramp / POINTS_PER_RAMP, MAX_STEP)


def energy(w: dict, a: float, b: float, vdd: float, load: float, quiet_end: float | None = None) -> float:
    """Internal energy (J) of the window [a, b]; the quiescent current is averaged over the
    ``QUIET`` before ``quiet_end`` (default ``a``)."""
    t, q = w["time"], a if quiet_end is None else quiet_end
    q_vdd = -waves.integral(t, w["i(vvdd)"], a, b)
    q_vss = waves.integral(t, w["i(vvss)"], a, b)
    i_vdd = -waves.mean(t, w["i(vvdd)"], q - QUIET, q)
    i_vss = waves.mean(t, w["i(vvss)"], q - QUIET, q)
    q_vdd -= i_vdd * (b - a)
    q_vss -= i_vss * (b - a)
    return vdd * (q_vdd + q_vss) / 2 - load * vdd * vdd / 2


def _settled(w: dict, out: str, at: float, rail: float, vdd: float, a: float) -> bool:
    t = w["time"]
    v = waves.level_at(t, w[f"v({node(out)})"], at)
    i_now = waves.level_at(t, w["i(vvdd)"], at)
    i_q = waves.mean(t, w["i(vvdd)"], a - QUIET, a)
    return abs(v - rail) <= SETTLED * vdd and abs(i_now - i_q) <= QUIET_I


def point(dut: Dut, pin: str, out: str, side: dict[str, int], start: int, slew: float, load: float,
          work: Path) -> dict[str, float]:
    """Both edges of ``pin`` at (``slew``, ``load``) s / F: {edge 'rise'/'fall' of the *input*:
    {'delay', 'transition', 'energy', 'out' (+1 output rose / -1 fell), 'charge'}}."""
    c, vdd = dut.conv, dut.vdd
    ramp = c.ramp(slew)
    wait = WAIT0 + WAIT_PER_F * load
    for _ in range(TRIES):
        t1 = T0 + ramp + wait
        stop = t1 + ramp + wait
        lo, hi = (0.0, vdd) if start == 0 else (vdd, 0.0)
        deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, c.temp)
        deck.drives = {p: f"DC {v * vdd:g}" for p, v in side.items()}
        deck.drives[pin] = pwl([(0, lo), (T0, lo), (T0 + ramp, hi), (t1, hi), (t1 + ramp, lo), (stop, lo)])
        deck.loads = {out: load}
        vecs = [f"v({node(pin)})", f"v({node(out)})", "i(vvdd)", "i(vvss)", f"i(v{pin.lower()})"]
        w = run_transient(deck.transient(stop, step_for(ramp), vecs), work)
        t, vin, vout = w["time"], w[f"v({node(pin)})"], w[f"v({node(out)})"]
        o0 = waves.level_at(t, vout, T0 - QUIET)
        o1 = waves.level_at(t, vout, t1)
        if abs(o1 - o0) < 0.5 * vdd:
            raise SiloopError(f"libcheck: {dut.cell} {pin}->{out}: the output does not follow the input "
                              f"(side {side}, {o0:.3f} V -> {o1:.3f} V)")
        rail1 = vdd if o1 > o0 else 0.0
        if _settled(w, out, t1, rail1, vdd, T0) and _settled(w, out, stop, vdd - rail1, vdd, t1):
            break
        wait *= 2
    else:
        raise SiloopError(f"libcheck: {dut.cell} {pin}->{out} at slew {slew:.4g} s, load {load:.4g} F "
                          f"has not settled after a wait of {wait / 2:.3g} s")
    res = {}
    for a, b, in_rise in ((T0, t1, start == 0), (t1, stop, start != 0)):
        o_before = waves.level_at(t, vout, a - QUIET / 2)
        rising = o_before < vdd / 2
        t_in = waves.cross(t, vin, c.delay_in * vdd, in_rise, a, f"{dut.cell} {pin}")
        t_out = waves.cross(t, vout, c.delay_out * vdd, rising, a, f"{dut.cell} {out}")
        lo_t = waves.cross(t, vout, (c.slew_lo if rising else c.slew_hi) * vdd, rising, a, out)
        hi_t = waves.cross(t, vout, (c.slew_hi if rising else c.slew_lo) * vdd, rising, a, out)
        q_in = -waves.integral(t, w[f"i(v{pin.lower()})"], a, a + ramp)
        res["rise" if in_rise else "fall"] = {
            "delay": t_out - t_in, "transition": (hi_t - lo_t) / c.derate,
            "energy": energy(w, a, b, vdd, load), "out": 1 if rising else -1,
            "charge": q_in if in_rise else -q_in}
    return res
