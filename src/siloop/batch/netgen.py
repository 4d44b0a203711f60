"""Magic + Netgen on a batch: one Magic run extracts every member with a netlist (LVS style, no
parasitics) from the batch's LVS GDS; Netgen then compares each member with its own subckt, one
short Netgen run per member (Netgen compares one pair of cells per ``lvs``), in parallel.

The comparison is ``verify.netgen_cell.netgen_compare``, as for a single cell (device-less cells
get the same anchor transistor in both netlists). A member Magic wrote no netlist for, or whose
Netgen run wrote no report, gets an undecided verdict; so does one Magic hangs on (``WATCH_S``):
Magic is stopped and started again on the cells after it. Netgen binds pins by name, so a port swap
in a ``.SUBCKT`` line with the body unchanged matches here (the kit LVS batch sees it).
"""

from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from siloop.cores import pool_size
from siloop.errors import SiloopError
from siloop.kit import kit_file
from siloop.verify.netgen_cell import netgen_compare

from .layout import Manifest
from .lvs import member_subckt
from .members import Member
from .verdict import MemberVerdict

SCRIPT = """gds read {{{gds}}}
foreach cell {{{cells}}} {{
    load $cell
    select top cell
    extract style ngspice()
    extract do all
    extract all
    ext2spice lvs
    ext2spice cthresh infinite
    ext2spice -o [file join {{{out}}} ${{cell}}_lvs.spice]
    puts "SILOOP_DONE $cell"
}}
quit -noprompt
"""


WATCH_S = 30      # a cell takes well under a second; this long without one done is a hang, not work


def _magic(script: Path, cwd: Path, log: Path, cells: list[str]) -> tuple[set[str], str | None]:
    """Run Magic on ``script``; (cells it reported done, the cell it hung on or None). Magic is
    stopped when no cell is done for WATCH_S seconds: its ext2spice does not return on some
    layouts (seen on a damaged sl_tiehi whose VDD and VSS are shorted)."""
    import queue
    import subprocess
    import threading
    from siloop.kit import tool_env
    rcfile = kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    try:
        proc = subprocess.Popen(cmd, cwd=cwd, env=tool_env(), stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, start_new_session=True)
    except FileNotFoundError:
        raise SiloopError("program not found: magic") from None
    lines: queue.Queue = queue.Queue()
    threading.Thread(target=lambda: [lines.put(x) for x in proc.stdout] + [lines.put(None)], daemon=True).start()
    done: set[str] = set()
    hung = None
    with open(log, "a") as f:
        while True:
            try:
                line = lines.get(timeout=WATCH_S)
            except queue.Empty:
                hung = next(c for c in cells if c not in done)
                os.killpg(proc.pid, 9)
                f.write(f"siloop: no cell done for {WATCH_S} s: stopped Magic on {hung}\n")
                break
            if line is None:
                break
            f.write(line)
            if line.startswith("SILOOP_DONE "):
                done.add(line.split()[1])
    proc.wait()
    return done, hung


def extract_all(man: Manifest, names: list[str], batch_dir: Path) -> tuple[Path, dict[str, str]]:
    """Magic over the batch's LVS GDS; (the folder of ``<member>_lvs.spice`` files, {cell: why
    Magic wrote no netlist for it}). A cell Magic hangs on is left out and the rest run on."""
    work = Path(batch_dir) / "netgen"
    scratch = work / "magic"
    scratch.mkdir(parents=True, exist_ok=True)
    for old in [*work.glob("*_lvs.spice"), scratch / "magic.log"]:
        old.unlink(missing_ok=True)
    left, failed = list(names), {}
    while left:
        script = scratch / "extract.tcl"
        script.write_text(SCRIPT.format(gds=(Path(batch_dir) / man.lvs_gds).resolve(), cells=" ".join(left),
                                        out=work.resolve()))
        done, hung = _magic(script, scratch, scratch / "magic.log", left)
        if hung is None:
            break
        failed[hung] = f"Magic's extraction did not finish ({WATCH_S} s without progress)"
        (work / f"{hung}_lvs.spice").unlink(missing_ok=True)
        left = [c for c in left if c not in done and c != hung]
    return work, failed


def _one(m: Member, work: Path, failed: dict[str, str] | None = None) -> MemberVerdict:
    v = MemberVerdict("netgen", m.name)
    ext = work / f"{m.name}_lvs.spice"
    if failed and m.name in failed:
        v.error = failed[m.name]
        return v
    if not ext.is_file():
        v.error = f"Magic wrote no netlist for it (log: {work / 'magic' / 'magic.log'})"
        return v
    try:
        ok, report = netgen_compare(ext, member_subckt(m), m.name, work / m.name)
    except SiloopError as exc:
        v.error = str(exc)
        return v
    v.failed = not ok
    v.detail = "match" if ok else f"circuits differ ({report.name})"
    return v


def run(man: Manifest, members: list[Member], batch_dir: Path, jobs: int | None = None) -> dict[str, MemberVerdict]:
    todo = [m for m in members if m.cdl is not None]
    work, failed = extract_all(man, [m.name for m in todo], batch_dir)
    with ThreadPoolExecutor(pool_size(jobs)) as ex:
        return {v.member: v for v in ex.map(lambda m: _one(m, work, failed), todo)}
