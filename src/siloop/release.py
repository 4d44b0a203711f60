"""`siloop release`: a versioned bundle of the library's views under build/release/.

Refused (one-line error naming them) while docs/unmet.md holds a row, or while a committed view
is not what the sources give: the LEF, CDL and Verilog are compared with a fresh build, and
each Liberty group's provenance with the cells as built now (charlib/provenance.py).

build/release/siloop-<version>/ holds lef/siloop.lef, lib/siloop_<corner>.lib, gds/siloop.gds,
cdl/siloop.cdl, verilog/siloop.v, the datasheets and template, and MANIFEST (sha256 per file);
it is assembled in a temporary folder and renamed into place, and a .tar.gz of it written
beside it.
"""

from __future__ import annotations

import hashlib
import shutil
import tarfile
import tempfile
from importlib.metadata import version as pkg_version
from pathlib import Path

from . import unmet
from .build import BUILD, LIB_DIR, REPO, VIEWS_DIR, build
from .errors import SiloopError
from .charlib.corners import CORNERS

OUT = BUILD / "release"


def _check_liberty() -> None:
    from .charlib import provenance
    from .charlib.run import current_keys, head_for, lib_path
    keys = current_keys(list(CORNERS.values()))
    for corner in CORNERS.values():
        path = lib_path(corner, LIB_DIR)
        problems = provenance.audit(path.read_text(), keys[corner.name], head_for(corner))
        if problems:
            raise SiloopError(f"{path.name} is not current: {problems[0]}"
                              + (f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""))


def files() -> dict[str, Path]:
    """{path in the bundle: source file}."""
    out = {"lef/siloop.lef": LIB_DIR / "siloop.lef", "cdl/siloop.cdl": LIB_DIR / "siloop.cdl",
           "verilog/siloop.v": LIB_DIR / "siloop.v", "gds/siloop.gds": BUILD / "siloop.gds",
           "docs/template.md": REPO / "docs" / "template.md"}
    for c in CORNERS:
        out[f"lib/siloop_{c}.lib"] = LIB_DIR / f"siloop_{c}.lib"
    ds = REPO / "docs" / "datasheets"
    for p in sorted(ds.rglob("*")):
        if p.is_file():
            out[f"datasheets/{p.relative_to(ds).as_posix()}"] = p
    return out


def release(ver: str | None = None, out: Path = OUT, quiet: bool = False) -> Path:
    unmet.refuse_if_any()
    from .publish import differences
    build("all", quiet=quiet)
    stale = differences(LIB_DIR, VIEWS_DIR)
    if stale:
        raise SiloopError(f"committed views are not current: {stale[0]} (run `siloop publish`)")
    _check_liberty()
    ver = ver or pkg_version("siloop")
    name = f"siloop-{ver}"
    out.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=out))
    try:
        manifest = []
        for rel, src in files().items():
            dst = tmp / rel
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dst)
            manifest.append(f"{hashlib.sha256(dst.read_bytes()).hexdigest()}  {rel}")
        (tmp / "MANIFEST").write_text("\n".join(manifest) + "\n")
        final = out / name
        if final.exists():
            shutil.rmtree(final)
        tmp.rename(final)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    tar_tmp = out / f".{name}.tar.gz"
    with tarfile.open(tar_tmp, "w:gz") as tf:
        tf.add(final, arcname=name)
    tar_tmp.replace(out / f"{name}.tar.gz")
    return final
