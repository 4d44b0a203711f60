"""Measurement thresholds: delay at 50 %, transitions between the slew thresholds.

Read from the kit Liberty (slew_lower/upper_threshold_pct_rise/fall, input/output
threshold_pct, slew_derate_from_library), never typed in, so our tables measure what the
kit's do.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from siloop.errors import SiloopError
from siloop.kit import kit_file, read_kit_text


@dataclass(frozen=True)
class Thresholds:
    delay: float          # fraction of VDD where delays are measured (input and output)
    slew_lo: float        # fraction of VDD
    slew_hi: float
    derate: float         # slew_derate_from_library

    def ramp(self, slew: float) -> float:
        """0-100 % ramp time of an input whose Liberty transition is ``slew``."""
        return slew * self.derate / (self.slew_hi - self.slew_lo)

    def liberty_slew(self, measured: float) -> float:
        """Liberty transition value of a measured slew_lo..slew_hi time."""
        return measured / self.derate

    def liberty_attrs(self) -> list[tuple[str, float]]:
        pct = lambda f: round(f * 100, 6)
        return [("input_threshold_pct_fall", pct(self.delay)), ("input_threshold_pct_rise", pct(self.delay)),
                ("output_threshold_pct_fall", pct(self.delay)), ("output_threshold_pct_rise", pct(self.delay)),
                ("slew_derate_from_library", self.derate),
                ("slew_lower_threshold_pct_fall", pct(self.slew_lo)),
                ("slew_lower_threshold_pct_rise", pct(self.slew_lo)),
                ("slew_upper_threshold_pct_fall", pct(self.slew_hi)),
                ("slew_upper_threshold_pct_rise", pct(self.slew_hi))]


def kit_liberty_path(corner_file: str = "sg13g2_stdcell_typ_1p20V_25C.lib") -> Path:
    return kit_file("libs.ref", "sg13g2_stdcell", "lib", corner_file)


@lru_cache(maxsize=None)
def from_kit(corner_file: str = "sg13g2_stdcell_typ_1p20V_25C.lib") -> Thresholds:
    text = read_kit_text(kit_liberty_path(corner_file), "kit Liberty")
    head = text.split("cell (", 1)[0]

    def attr(name: str) -> float:
        m = re.search(rf"^\s*{name}\s*:\s*([-+\d.eE]+)\s*;", head, re.M)
        if not m:
            raise SiloopError(f"kit Liberty {corner_file}: attribute {name} not found")
        return float(m.group(1))

    d = {attr("input_threshold_pct_rise"), attr("input_threshold_pct_fall"),
         attr("output_threshold_pct_rise"), attr("output_threshold_pct_fall")}
    lo = {attr("slew_lower_threshold_pct_rise"), attr("slew_lower_threshold_pct_fall")}
    hi = {attr("slew_upper_threshold_pct_rise"), attr("slew_upper_threshold_pct_fall")}
    if len(d) != 1 or len(lo) != 1 or len(hi) != 1:
        raise SiloopError(f"kit Liberty {corner_file}: rise and fall thresholds differ; not supported")
    return Thresholds(d.pop() / 100, lo.pop() / 100, hi.pop() / 100, attr("slew_derate_from_library"))
