"""ngspice batch runs with the kit models, and .measure parsing.

Each run writes the deck into its work dir beside a copy of the kit's .spiceinit (which loads
the PSP103 OSDI models and needs PDK and PDK_ROOT set), runs ``ngspice -b`` as a subprocess
and returns the .measure results. A failed measure comes back as None.
"""

from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

from siloop.errors import SiloopError
from siloop.kit import kit_file, run_tool

CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})(?:\s|$)")
_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+)\s.*failed!", re.IGNORECASE)
_ERROR = re.compile(r"^\s*Error:(?!\s*measure)(.*)", re.IGNORECASE)


def model_lib_line(corner: str = "mos_tt") -> str:
    """The ``.lib`` line of the kit's low-voltage MOS models for ``corner`` (mos_tt, mos_ss, ...)."""
    if corner not in CORNERS:
        raise SiloopError(f"unknown MOS corner {corner!r}; expected one of {', '.join(CORNERS)}")
    return f".lib {kit_file('libs.tech', 'ngspice', 'models', 'cornerMOSlv.lib')} {corner}"


def parse_measures(text: str) -> dict[str, float | None]:
    """``name = value`` lines of ngspice output; measures that failed map to None."""
    res: dict[str, float | None] = {}
    for line in text.splitlines():
        if m := _FAILED.match(line):
            res[m.group(1).lower()] = None
        elif m := _MEAS.match(line):
            name = m.group(1).lower()
            if name not in ("temp", "tnom"):
                res[name] = float(m.group(2))
    return res


THREADS = "set num_threads=1"


def single_threaded(deck_text: str) -> str:
    """``deck_text`` with ngspice's OpenMP model evaluation set to one thread.

    This ngspice is built with OpenMP and evaluates the OSDI models on its ``num_threads``
    (a ngspice variable; OMP_NUM_THREADS does not change it). With several simulations in
    parallel, the threads' spin barriers oversubscribe the cores: an inverter transient took
    3.4 s of CPU instead of 0.14 s. We run one simulation per core instead. The line goes first
    in the deck's ``.control`` section, or in one of its own (the dot analyses still run in
    batch mode)."""
    lines = deck_text.splitlines()
    for i, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:i + 1] + [THREADS] + lines[i + 1:]) + "\n"
    for i in range(len(lines) - 1, -1, -1):
        if lines[i].strip().lower() == ".end":
            return "\n".join(lines[:i] + [".control", THREADS, ".endc"] + lines[i:]) + "\n"
    raise SiloopError("ngspice deck has no .end line")


def run_ngspice(deck_text: str, work_dir: Path, name: str = "deck", timeout: float = 1800) -> dict[str, float | None]:
    """Write ``deck_text`` to ``work_dir/<name>.cir``, run ``ngspice -b``, return its measures."""
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    # several runs may share a work dir: an in-place copy could be read half-written (no OSDI
    # models loaded), so copy to a private name and rename over it
    tmp = work_dir / f".spiceinit.{os.getpid()}.{name}"
    shutil.copyfile(kit_file("libs.tech", "ngspice", ".spiceinit"), tmp)
    os.replace(tmp, work_dir / ".spiceinit")
    deck = work_dir / f"{name}.cir"
    deck.write_text(single_threaded(deck_text))
    log = work_dir / f"{name}.out"
    proc = run_tool(["ngspice", "-b", deck.name], cwd=work_dir, log=log, timeout=timeout)
    errors = [m.group(1).strip() for l in proc.stdout.splitlines() if (m := _ERROR.match(l))]
    if proc.returncode != 0 or errors:
        why = errors[0] if errors else f"exit {proc.returncode}"
        raise SiloopError(f"ngspice failed on {deck}: {why} (log: {log})")
    return parse_measures(proc.stdout)
