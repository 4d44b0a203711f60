"""The .measure lines of one switching edge of one instance, and what they mean.

For an edge of input ``pin`` (direction ``rise``/``fall``) moving output ``out`` in a window
[t_from, t_to]:
- delay: input crossing the delay threshold to output crossing it (50 %-50 %);
- transition: output between the slew thresholds (Liberty value via the derate);
- energy: internal energy E = VDD (Q_VDD + Q_VSS)/2 - C_load VDD^2/2, where Q_VDD is the charge
  drawn from VDD and Q_VSS the charge returned into VSS over the window, each less the
  quiescent (leakage) current before the edge times the window: the supply current averaged
  over the ``QUIET`` before the window, or over the settled interval ``quiet`` a bench names
  (a tristate enable: before its disable; a clock edge: before its data moved). The first
  engine took one sample just before the window; it carried the trapezoidal rule's ringing
  (tens of nA from step to step) and the current of inputs moved shortly before (a tristate's
  data set 0.3 ns earlier: up to 2 uA; a flip-flop's data 0.5 ns earlier), and the window
  length multiplied either. Averaging the two rails gives
  both output edges the same share of the cell's own (internal node) capacitance and its
  short-circuit charge, and removes the load's switching energy C V^2/2 (counted by the
  tools as switching power);
- input charge: charge the input source delivers while its ramp lasts (``ramp``: start, end);
  Q / VDD is the pin's capacitance for that edge. Charge that the output's later swing
  couples back after the input has settled is not the input's load, so it is not counted.
"""

from __future__ import annotations

from siloop.charlib.bench import node, src
from siloop.charlib.thresholds import Thresholds


QUIET = 100e-12      # the quiescent current is averaged over 100 ps (s)


def _dir(d: str) -> str:
    return "RISE=1" if d == "rise" else "FALL=1"


def edge_lines(m: str, pin: str | None, in_dir: str, out: str | None, out_dir: str,
               t_from: float, t_to: float, vdd: float, thr: Thresholds,
               delay: bool = True, energy: bool = True, charge: bool = True,
               ramp: tuple[float, float] | None = None,
               quiet: tuple[float, float] | None = None) -> list[str]:
    """Control-mode measures named ``<m>_{d,t,qv,qs,iv,is,qi}``."""
    h, lo, hi = thr.delay * vdd, thr.slew_lo * vdd, thr.slew_hi * vdd
    lines = []
    if delay and pin and out:
        i, o = node(pin), node(out)
        lines.append(f"meas tran {m}_d TRIG v({i}) VAL={h:.6g} TD={t_from:.6g} {_dir(in_dir)} "
                     f"TARG v({o}) VAL={h:.6g} TD={t_from:.6g} {_dir(out_dir)}")
        a, b = (lo, hi) if out_dir == "rise" else (hi, lo)
        lines.append(f"meas tran {m}_t TRIG v({o}) VAL={a:.6g} TD={t_from:.6g} {_dir(out_dir)} "
                     f"TARG v({o}) VAL={b:.6g} TD={t_from:.6g} {_dir(out_dir)}")
    if energy:
        lines.append(f"meas tran {m}_qv INTEG i({src('VDD')}) FROM={t_from:.6g} TO={t_to:.6g}")
        lines.append(f"meas tran {m}_qs INTEG i({src('VSS')}) FROM={t_from:.6g} TO={t_to:.6g}")
        q0, q1 = quiet or (max(t_from - QUIET, 0.0), t_from)
        lines.append(f"meas tran {m}_iv AVG i({src('VDD')}) FROM={q0:.6g} TO={q1:.6g}")
        lines.append(f"meas tran {m}_is AVG i({src('VSS')}) FROM={q0:.6g} TO={q1:.6g}")
    if charge and pin and ramp:
        lines.append(f"meas tran {m}_qi INTEG i({src(pin)}) FROM={ramp[0]:.6g} TO={ramp[1]:.6g}")
    return lines


def energy(res: dict, m: str, t_from: float, t_to: float, vdd: float, c_load: float) -> float | None:
    """Internal energy (J) of the edge; see the module docstring."""
    m = m.lower()
    try:
        qv = -(res[f"{m}_qv"] - res[f"{m}_iv"] * (t_to - t_from))     # source current flows + -> -
        qs = res[f"{m}_qs"] - res[f"{m}_is"] * (t_to - t_from)
    except TypeError:
        return None
    return vdd * (qv + qs) / 2 - c_load * vdd * vdd / 2


def charge(res: dict, m: str) -> float | None:
    v = res.get(f"{m}_qi".lower())
    return None if v is None else -v


def get(res: dict, m: str, what: str) -> float | None:
    return res.get(f"{m}_{what}".lower())
