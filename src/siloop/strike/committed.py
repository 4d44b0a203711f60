"""The strike reports committed under docs/reports/strike/: which runs make them, and the input key
each must carry for the current sources (`keys`). `make strike` runs every command listed here."""

from __future__ import annotations

from ..ring import divider
from . import keys
from .divider import DEFAULT_FF, N, PHASES
from .report import DOCS

CELLS = {                                  # cell -> the corners its report holds
    "sl_inv_1": ("typ", "slow", "fast"),
    "sl_nor2_1": ("typ",),
    "sl_dff_1": ("typ", "slow", "fast"),
    "sl_dff_2": ("typ", "slow", "fast"),
    "sg13g2_dfrbpq_1": ("typ",),
}
DIVIDER_CORNER = "typ"
HARDENING_CORNER = "typ"


def commands() -> dict[str, str]:
    """{report file name: the command that writes it}, in the order they must run (the divider and
    the hardening evidence read the flip-flop's campaign)."""
    out = {f"{c}.md": f"siloop strike {c} --corner {','.join(cs)}" for c, cs in CELLS.items()}
    out[f"div{N}_{DIVIDER_CORNER}.md"] = f"siloop strike div{N} --corner {DIVIDER_CORNER}"
    out["hardening.md"] = f"siloop strike hardening --corner {HARDENING_CORNER}"
    return out


def expected_key(name: str) -> str:
    """The key report `name` must carry if it was made from the current sources (extracts cells)."""
    if name == "hardening.md":
        return keys.hardening(keys.campaign(DEFAULT_FF, HARDENING_CORNER))
    if name == f"div{N}_{DIVIDER_CORNER}.md":
        return keys.divider(N, DIVIDER_CORNER, DEFAULT_FF, f"sl_nor{divider(N).r}_1", None, PHASES)
    cell = name.removesuffix(".md")
    return keys.cell_report({c: keys.campaign(cell, c) for c in CELLS[cell]})


def path(name: str):
    return DOCS / name
