"""The one 5.04 um template every siloop cell is drawn in: rails, tap rings, rows, pads, tracks.

Every number is derived here from named kit rules (rules/sg13g2.toml) and our hardening table
(rules/hardening.toml).  Each derivation is recorded with its formula so docs/template.md shows
it and a test checks the doc against this code.

Cross-section, bottom to top (y = 0 is the VSS rail centre, y = HEIGHT the VDD rail centre):
  VSS rail (Metal1) over the bottom segment of the pSD tap ring (p+ Activ in pSD, contacted);
  NMOS row; NMOS gate pads (Cont on GatPoly heads); top segment of the pSD ring;
  NWell edge; bottom segment of the NWell tap ring (n+ Activ in NWell);
  PMOS gate pads; PMOS row; top segment of the NWell ring under the VDD rail (contacted).
Vertical ring segments are centred on the cell edges, so abutting cells share them.
Gate signals cross the two ring segments between the rows on Metal1; GatPoly never crosses a ring.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .rules import REPO_RULES, Rules, load_rules

HARDENING = REPO_RULES.parent / "hardening.toml"
SITE_NAME = "siloop_site"
HEIGHT = 5.04            # 12 tracks of TRACK_Y: the product definition (SPEC), not a rule
SITE_W = 0.48            # vertical routing pitch of Metal2 in the kit tech LEF
TRACK_Y = 0.42           # horizontal routing pitch of Metal1/Metal3 in the kit tech LEF


def load_hardening(path: Path = HARDENING) -> dict:
    with open(path, "rb") as fh:
        return tomllib.load(fh)


@dataclass
class Template:
    """All template numbers (um), with the formula that produced each."""

    values: dict[str, float] = field(default_factory=dict)
    formulas: dict[str, str] = field(default_factory=dict)
    grid: float = 0.005

    def set(self, name: str, value: float, formula: str) -> float:
        v = round(math.ceil(round(value / self.grid, 6)) * self.grid, 4)
        self.values[name] = v
        self.formulas[name] = formula
        return v

    def __getattr__(self, name: str) -> float:
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None

    def snap(self, v: float) -> float:
        return round(round(v / self.grid) * self.grid, 4)


def derive(r: Rules, hard: dict) -> Template:
    """Derive the template from the rules; the order of `set` calls is the order of the doc."""
    t = Template(grid=r["grid"])
    t.set("height", HEIGHT, "12 tracks x 0.42 (product definition)")
    t.set("site_w", SITE_W, "kit tech LEF Metal2 pitch")
    # Shapes every cell uses
    t.set("cont", r["Cnt.a"], "Cnt.a")
    t.set("m1_line", r["V1.a"] + 2 * r["V1.c"], "V1.a + 2*V1.c (a Metal1 line that can take a Via1)")
    t.set("m2_line", max(r["M2.a"], r["V1.a"] + 2 * r["M2.c"]), "max(M2.a, V1.a + 2*M2.c)")
    t.set("gate_l", r["Gat.a"], "Gat.a (minimum channel length)")
    # Rings and rails
    ring = hard["guard_ring_width"]["value"]
    t.set("ring_w", max(ring, r["Cnt.a"] + 2 * r["Cnt.c"], r["Act.a"]),
          "max(hardening guard_ring_width, Cnt.a + 2*Cnt.c, Act.a)")
    t.set("psd_enc", max(r["pSD.c1"], r["Cnt.g2"] - r["Cnt.c"]),
          "max(pSD.c1, Cnt.g2 - Cnt.c): pSD beyond the substrate-ring Activ on every side")
    t.set("psd_ring_w", max(t.ring_w + 2 * t.psd_enc, r["pSD.a"]), "max(ring_w + 2*psd_enc, pSD.a)")
    t.set("rail_w", t.ring_w + 2 * r["M1.c1"], "ring_w + 2*M1.c1 (rail covers the ring contacts with endcap)")
    t.set("ring_cont_pitch", SITE_W, "site_w: ring contacts at site centres, so abutted cells keep Cnt.b")
    # NMOS row
    t.set("n_act_lo", t.ring_w / 2 + max(r["Act.b"], t.psd_enc + r["pSD.j"]),
          "ring_w/2 + max(Act.b, psd_enc + pSD.j): NMOS Activ above the substrate ring")
    t.set("sd_ext", r["Cnt.c"] + r["Cnt.a"] + r["Cnt.f"],
          "Cnt.c + Cnt.a + Cnt.f: Activ edge to gate with a contact between")
    t.set("sd_pitch", r["Cnt.a"] + 2 * r["Cnt.f"] + r["Gat.a"],
          "Cnt.a + 2*Cnt.f + Gat.a: contact-to-contact pitch across one gate")
    t.set("pad_gap", -r["Cnt.c"] + 2 * r["M1.c1"] + r["M1.b"],
          "-Cnt.c + 2*M1.c1 + M1.b: S/D strap endcap to gate-pad endcap across M1.b")
    t.set("pad_gap", max(t.pad_gap, r["Cnt.e"]), "max(previous, Cnt.e): pad Cont to Activ")
    t.set("pad_h", r["Cnt.a"] + 2 * r["Cnt.d"], "Cnt.a + 2*Cnt.d: GatPoly head round the pad Cont")
    t.set("wn_max", 0.78, "chosen: the kit inv_1 NMOS (0.74) fits in one finger")
    t.set("n_act_hi", t.n_act_lo + t.wn_max, "n_act_lo + wn_max")
    t.set("n_pad_y", t.n_act_hi + t.pad_gap + r["Cnt.a"] / 2, "n_act_hi + pad_gap + Cnt.a/2 (pad Cont centre)")
    t.set("n_ring_top_lo", t.n_pad_y + r["Cnt.a"] / 2 + r["Cnt.d"] + r["Gat.d"],
          "n_pad_y + Cnt.a/2 + Cnt.d + Gat.d: GatPoly head to ring Activ")
    t.set("n_ring_top_hi", t.n_ring_top_lo + t.ring_w, "n_ring_top_lo + ring_w")
    t.set("psd_top", t.n_ring_top_hi + t.psd_enc, "n_ring_top_hi + psd_enc")
    # NWell and the NWell tap ring
    t.set("nwell_lo", t.n_ring_top_hi + r["NW.f"], "n_ring_top_hi + NW.f: NWell edge (published)")
    t.set("p_ring_bot_lo", t.nwell_lo + r["NW.e"], "nwell_lo + NW.e")
    t.set("p_ring_bot_hi", t.p_ring_bot_lo + t.ring_w, "p_ring_bot_lo + ring_w")
    t.set("p_pad_y", t.p_ring_bot_hi + r["Gat.d"] + r["Cnt.d"] + r["Cnt.a"] / 2,
          "p_ring_bot_hi + Gat.d + Cnt.d + Cnt.a/2 (pad Cont centre)")
    t.set("p_act_lo", max(t.p_pad_y + r["Cnt.a"] / 2 + t.pad_gap,
                          t.p_ring_bot_hi + r["pSD.d1"] + r["pSD.i"]),
          "max(p_pad_y + Cnt.a/2 + pad_gap, p_ring_bot_hi + pSD.d1 + pSD.i)")
    t.set("p_act_hi", HEIGHT - t.ring_w / 2 - max(r["Act.b"], r["pSD.d1"] + r["pSD.i"]),
          "height - ring_w/2 - max(Act.b, pSD.d1 + pSD.i)")
    t.set("wp_max", t.p_act_hi - t.p_act_lo, "p_act_hi - p_act_lo")
    t.set("nwell_top", HEIGHT + t.ring_w / 2 + r["NW.e"], "height + ring_w/2 + NW.e (merges with the MX row)")
    t.set("nwell_side", t.ring_w / 2 + r["NW.e"], "ring_w/2 + NW.e: NWell beyond each cell edge")
    t.set("psd_p_inset", t.ring_w / 2 + r["pSD.d1"], "ring_w/2 + pSD.d1: PMOS pSD clear of the n+ ring")
    # Horizontal
    t.set("act_x_lo", max(t.ring_w / 2 + r["Act.b"], t.ring_w / 2 + t.psd_enc + r["pSD.d"],
                          t.psd_p_inset + r["pSD.c"]),
          "max(ring_w/2 + Act.b, ring_w/2 + psd_enc + pSD.d, psd_p_inset + pSD.c): first Activ from the cell edge")
    # Metal1 channel between the pads (pins live here) and Metal2 tracks in the rows
    t.set("pad_m1_h", r["Cnt.a"] + 2 * r["M1.c1"], "Cnt.a + 2*M1.c1")
    t.set("chan_lo", t.n_pad_y + t.pad_m1_h / 2 + r["M1.b"], "n_pad_y + pad_m1_h/2 + M1.b")
    t.set("chan_hi", t.p_pad_y - t.pad_m1_h / 2 - r["M1.b"], "p_pad_y - pad_m1_h/2 - M1.b")
    t.set("via_m1_end", r["V1.a"] / 2 + r["V1.c1"], "V1.a/2 + V1.c1: Via1 centre to Metal1 end")
    t.set("m2_pitch", t.m2_line + r["M2.b"], "m2_line + M2.b")
    t.set("pin_min_w", t.site_w, "site_w: pins are Metal1 lines on site centres")
    return t


@lru_cache(maxsize=1)
def template() -> Template:
    return derive(load_rules(), load_hardening())


def grid_x(i: int) -> float:
    """x of site centre i: pins sit on these."""
    return round(SITE_W / 2 + i * SITE_W, 4)
