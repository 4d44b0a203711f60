"""The three characterisation corners, named like the kit's sg13g2_stdcell Liberty files."""

from __future__ import annotations

from dataclasses import dataclass

from siloop.errors import SiloopError


@dataclass(frozen=True)
class Corner:
    name: str          # typ | slow | fast
    mos: str           # section of the kit's cornerMOSlv.lib
    vdd: float         # V
    temp: float        # degrees C

    @property
    def lib_tag(self) -> str:
        """The kit's file-name tag, e.g. typ_1p20V_25C (sg13g2_stdcell_<tag>.lib)."""
        v = f"{self.vdd:.2f}".replace(".", "p")
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{v}V_{t}C"

    @property
    def kit_lib(self) -> str:
        return f"sg13g2_stdcell_{self.lib_tag}.lib"


CORNERS: dict[str, Corner] = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0),
}


def parse_corners(text: str) -> list[Corner]:
    """'typ,slow' -> corners; an unknown name raises SiloopError listing the known ones."""
    names = [t.strip() for t in text.split(",") if t.strip()]
    if not names:
        raise SiloopError(f"no corner given; known corners: {', '.join(CORNERS)}")
    bad = [n for n in names if n not in CORNERS]
    if bad:
        raise SiloopError(f"unknown corner {bad[0]!r}; known corners: {', '.join(CORNERS)}")
    return [CORNERS[n] for n in dict.fromkeys(names)]
