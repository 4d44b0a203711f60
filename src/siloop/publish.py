"""`siloop publish`: the one command that writes the committed views in lib/.

Builds and characterisation write only under build/ (build/views/siloop.{cdl,lef,v},
build/lib/siloop_<corner>.lib), and tests write their reports under build/reports/.
Publishing copies the Liberty files that `siloop lib` left in build/lib/ over lib/, then
regenerates the views (the Verilog specify delays come from the committed typ Liberty, so
after it) and copies them over lib/, and copies build/reports/*.md over docs/reports/.
`differences` is what the tests use to show the committed views are the ones the sources give.
"""

from __future__ import annotations

from pathlib import Path

from .build import BUILD, LIB_DIR, REPO, VIEWS, VIEWS_DIR, write_library
from .fsio import write_atomic
from .charlib.corners import CORNERS
from .reportcmp import differences as text_differences

LIB_BUILD = BUILD / "lib"
REPORTS_BUILD = BUILD / "reports"
REPORTS = REPO / "docs" / "reports"


def differences(committed: Path, built: Path, names: tuple[str, ...] = VIEWS) -> list[str]:
    """One line per file of `names` that differs between the two folders: the file and its
    first difference (reportcmp, byte for byte), or that it is missing."""
    out = []
    for name in names:
        a, b = committed / name, built / name
        if not a.is_file() or not b.is_file():
            out.append(f"{name}: missing in {committed if not a.is_file() else built}")
            continue
        diff = text_differences(a.read_text(), b.read_text())
        if diff:
            out.append(f"{name}: {diff[0]}")
    return out


def publish() -> list[str]:
    """Copy build/lib/siloop_<corner>.lib (those present) and the regenerated views into lib/,
    and build/reports/*.md into docs/reports/; returns what changed."""
    changed = []
    for c in CORNERS:
        src = LIB_BUILD / f"siloop_{c}.lib"
        dst = LIB_DIR / src.name
        if src.is_file() and (not dst.is_file() or src.read_bytes() != dst.read_bytes()):
            write_atomic(dst, src.read_bytes())
            changed.append(f"lib/{src.name}")
    views = write_library(VIEWS_DIR)
    for name in VIEWS:
        src, dst = views / name, LIB_DIR / name
        if not dst.is_file() or src.read_bytes() != dst.read_bytes():
            write_atomic(dst, src.read_bytes())
            changed.append(f"lib/{name}")
    for src in sorted(REPORTS_BUILD.glob("*.md")):
        dst = REPORTS / src.name
        if not dst.is_file() or src.read_bytes() != dst.read_bytes():
            write_atomic(dst, src.read_bytes())
            changed.append(f"docs/reports/{src.name}")
    return changed
