"""What a bench run needs to know of one cell at one corner, and of the Liberty's conventions.

``Conventions`` are read from the Liberty under test (its units, its delay and slew thresholds,
its operating conditions): the bench measures what the file says it holds. ``Dut`` is one cell at
one corner: its extracted netlist and port order, the supply and the temperature.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from siloop.errors import SiloopError

from .liberty import Group

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(rf"\s*(\d*\.?\d*)\s*([fpnumk]?){base}\s*", text, re.I)
    if not m:
        raise SiloopError(f"libcheck: Liberty unit {text!r} not understood (expected ...{base})")
    return float(m.group(1) or 1) * _SCALE[m.group(2).lower()]


@dataclass(frozen=True)
class Conventions:
    time: float            # s per Liberty time unit
    cap: float             # F per Liberty capacitance unit
    leakage: float         # W per Liberty leakage unit
    delay_in: float        # input delay threshold (fraction of VDD)
    delay_out: float
    slew_lo: float
    slew_hi: float
    derate: float          # slew_derate_from_library
    vdd: float
    temp: float

    @property
    def energy(self) -> float:
        """J per internal-power table unit: capacitance unit x voltage unit squared (1 V)."""
        return self.cap

    def ramp(self, slew: float) -> float:
        """0-100 % time (s) of a linear ramp whose Liberty transition is ``slew`` (s)."""
        return slew * self.derate / (self.slew_hi - self.slew_lo)

    @staticmethod
    def read(lib: Group) -> "Conventions":
        def pct(name: str) -> float:
            return lib.number(name) / 100

        cap = lib.attr("capacitive_load_unit")
        if cap is None or len(cap.values) != 2:
            raise SiloopError("libcheck: Liberty has no capacitive_load_unit (n, unit)")
        cap_f = float(cap.values[0]) * _unit(cap.values[1], "f")
        pairs = [(pct("input_threshold_pct_rise"), pct("input_threshold_pct_fall")),
                 (pct("output_threshold_pct_rise"), pct("output_threshold_pct_fall")),
                 (pct("slew_lower_threshold_pct_rise"), pct("slew_lower_threshold_pct_fall")),
                 (pct("slew_upper_threshold_pct_rise"), pct("slew_upper_threshold_pct_fall"))]
        if any(a != b for a, b in pairs):
            raise SiloopError("libcheck: rise and fall thresholds differ in the Liberty; not supported")
        oc = lib.sub("operating_conditions")
        name = lib.value("default_operating_conditions")
        oc = [g for g in oc if g.name == name] or oc
        if not oc:
            raise SiloopError("libcheck: Liberty has no operating_conditions")
        return Conventions(time=_unit(lib.value("time_unit", ""), "s"), cap=cap_f,
                           leakage=_unit(lib.value("leakage_power_unit", ""), "W"),
                           delay_in=pairs[0][0], delay_out=pairs[1][0], slew_lo=pairs[2][0],
                           slew_hi=pairs[3][0], derate=lib.number("slew_derate_from_library"),
                           vdd=oc[0].number("voltage"), temp=oc[0].number("temperature"))


@dataclass(frozen=True)
class Dut:
    """One cell at one corner, as the bench simulates it."""

    cell: str
    corner: str            # typ | slow | fast: the MOS model section
    netlist: Path
    ports: tuple[str, ...]
    conv: Conventions

    @property
    def vdd(self) -> float:
        return self.conv.vdd
