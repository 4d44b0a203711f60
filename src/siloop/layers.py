"""Kit layer map: GDS (layer, datatype) by kit layer name and purpose, read from the kit's decks.

Source of truth is what the kit's checks read:

* DRC ``libs.tech/klayout/tech/drc/rule_decks/layers_def.drc``: ``metal1_drw = get_polygons(8, 0)``,
  ``metal1_text = labels(8, 25)``.
* LVS ``libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs`` (same style; it also defines
  ``text_drw = labels(63, 0)``).  A name both decks define must agree, else SiloopError.

Deck variables are ``<layer>_<purpose>`` in lower case; ``layer("Metal1", "drawing")`` maps the
purpose ``drawing`` to the deck's ``drw`` and looks the layer name up case-insensitively.

Pin labels: the kit LVS attaches net names with ``connect(metal1_con, metal1_text)`` in
``lvs/rule_decks/general_connections.lvs``, i.e. from the ``text`` purpose (Metal1 8/25), not from
``Metal1.label`` (8/1 in the .lyp) nor from the pin shapes (8/2).  ``lvs_label_layer("Metal1")``
returns that layer as parsed from the kit.
"""

from __future__ import annotations

import functools
import os
import re
from pathlib import Path

from siloop.errors import SiloopError
from siloop.kit import read_kit_text

DRC_LAYERS = Path("libs.tech/klayout/tech/drc/rule_decks/layers_def.drc")
LVS_LAYERS = Path("libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs")
LVS_CONNECTIONS = Path("libs.tech/klayout/tech/lvs/rule_decks/general_connections.lvs")

_PURPOSE_ALIASES = {"drawing": "drw", "drw": "drw"}
_DEF_RE = re.compile(r"^\s*(\w+)\s*=\s*(get_polygons|polygons|labels|input)\(\s*(\d+)\s*,\s*(\d+)\s*\)",
                     re.M)
_CONNECT_RE = re.compile(r"^\s*connect\(\s*(\w+)\s*,\s*(\w+)\s*\)", re.M)


def default_kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SiloopError("PDK_ROOT is not set (the kit is $PDK_ROOT/ihp-sg13g2)")
    return Path(root) / "ihp-sg13g2"


def _read(path: Path) -> str:
    return read_kit_text(path, "kit layer file")


def parse_layer_defs(text: str, where: str = "") -> dict[str, tuple[int, int]]:
    """``{deck variable: (layer, datatype)}`` from a KLayout deck's layer definitions."""
    out: dict[str, tuple[int, int]] = {}
    for m in _DEF_RE.finditer(text):
        ld = (int(m[3]), int(m[4]))
        if out.get(m[1], ld) != ld:
            raise SiloopError(f"{where}: {m[1]} defined twice with different layers")
        out[m[1]] = ld
    if not out:
        raise SiloopError(f"malformed kit layer file {where}: no layer definitions")
    return out


@functools.lru_cache(maxsize=8)
def layer_table(kit: Path | None = None) -> dict[str, tuple[int, int]]:
    """All deck layer variables of the kit's DRC and LVS decks (they must agree)."""
    kit = Path(kit) if kit is not None else default_kit()
    if not kit.is_dir():
        raise SiloopError(f"kit not found: {kit}")
    table = parse_layer_defs(_read(kit / DRC_LAYERS), str(DRC_LAYERS))
    for name, ld in parse_layer_defs(_read(kit / LVS_LAYERS), str(LVS_LAYERS)).items():
        if table.setdefault(name, ld) != ld:
            raise SiloopError(f"kit DRC and LVS disagree on {name}: {table[name]} vs {ld}")
    return table


def _var(name: str, purpose: str) -> str:
    p = purpose.lower()
    return f"{name.lower()}_{_PURPOSE_ALIASES.get(p, p)}"


def layer(name: str, purpose: str = "drawing", kit: Path | None = None) -> tuple[int, int]:
    """GDS (layer, datatype) of kit layer ``name`` with ``purpose`` (drawing, pin, text, ...).

    Net-name labels go on ``text`` (Metal1 8/25, see lvs_label_layer); the .lyp's ``label``
    purpose (8/1) is not read by the kit LVS and is deliberately not offered here.
    """
    var = _var(name, purpose)
    table = layer_table(Path(kit) if kit is not None else None)
    try:
        return table[var]
    except KeyError:
        raise SiloopError(f"layer {name}.{purpose} not defined in the kit DRC/LVS decks") from None


@functools.lru_cache(maxsize=8)
def _label_connections(kit: Path | None) -> dict[str, str]:
    kit = Path(kit) if kit is not None else default_kit()
    text = _read(kit / LVS_CONNECTIONS)
    return {a: b for a, b in _CONNECT_RE.findall(text) if b.endswith("_text")}


def lvs_label_layer(name: str = "Metal1", kit: Path | None = None) -> tuple[int, int]:
    """The layer the kit LVS reads net-name labels of conductor ``name`` from (Metal1 -> text)."""
    conns = _label_connections(Path(kit) if kit is not None else None)
    base = name.lower()
    for con, text_var in conns.items():
        if con.split("_", 1)[0] == base:
            return layer_table(Path(kit) if kit is not None else None)[text_var]
    raise SiloopError(f"kit LVS attaches no labels to {name}")
