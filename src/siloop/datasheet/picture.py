"""Layout pictures: each cell's GDS rendered by KLayout (batch) with the kit's layer colours.

tech/klayout/siloop_png.py draws one PNG into build/datasheet/img/; a picture under MAX_BYTES is
copied to docs/datasheets/img/ for the committed datasheet, a larger one stays in build/.
"""

from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

from ..build import REPO, cell_dir, gds_of
from ..errors import SiloopError
from ..fsio import replacing
from ..kit import kit_file
from .point import ROOT

SCRIPT = REPO / "tech" / "klayout" / "siloop_png.py"
MAX_BYTES = 100_000
PIXELS_PER_UM = 60
DOCS_IMG = REPO / "docs" / "datasheets" / "img"


def render(name: str) -> Path:
    width_um = json.loads((cell_dir(name) / "layout.json").read_text())["width"]
    out = ROOT / "img" / f"{name}.png"
    lyp = kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")
    with replacing(out, ".png") as tmp:
        cmd = ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"gds={gds_of(name)}", "-rd", f"top={name}",
               "-rd", f"lyp={lyp}", "-rd", f"out={tmp}", "-rd", f"width={max(200, int(width_um * PIXELS_PER_UM))}"]
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode != 0 or not tmp.stat().st_size:
            raise SiloopError(f"{name}: KLayout could not render the layout: {(p.stderr or p.stdout).strip()[-200:]}")
    return out


def publish(png: Path) -> str | None:
    """Copy a small picture next to the datasheets; its path relative to docs/datasheets."""
    if png.stat().st_size >= MAX_BYTES:
        return None
    with replacing(DOCS_IMG / png.name) as tmp:
        shutil.copyfile(png, tmp)
    return f"img/{png.name}"
