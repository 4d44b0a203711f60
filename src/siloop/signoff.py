"""The library's sign-off: one batch, one run of each tool, every verdict.

The batch holds every built catalogue cell, the abutment pair array (``abut.pair_array``), the
abutment strip and the synthetic storage case the damage tests cut into, and every damaged copy
of the damage matrix (``damage.harness``). The kit DRC, the kit LVS, our hardening deck and
Magic + Netgen each run once over it (``batch.run``); the cell tests read the undamaged cells'
verdicts, the damage tests every copy's. Cached by input hash under build/signoff/.

Beside the batch, in a thread of its own, the independent Liberty bench (``verify.libcheck``)
measures the committed typ and slow Liberty files (its probes cached under build/libcheck/); the
bench's tests read those measurements and the damage matrix judges every damaged Liberty copy
with them.
"""

from __future__ import annotations

from dataclasses import dataclass

from .build import BUILD, build, cell_dir
from .errors import SiloopError

WORK = BUILD / "signoff"
TOP = "sl_signoff"
ARRAY = "sl_abut"


@dataclass
class Signoff:
    batch: object                 # batch.run.BatchResult
    outcomes: list                # damage.harness.Outcome, one per damage or control
    closest: dict                 # catalogue cell -> verify.kitxor.Closest (the XOR against the kit)
    libcheck: dict                # corner -> verify.libcheck.bench.Measured (the committed Liberty)

    def verdict(self, check: str, member: str):
        """The decided verdict of ``member`` under ``check`` (SiloopError if there is none)."""
        v = self.batch.of(check, member)
        if v is None:
            raise SiloopError(f"{check} has no verdict for {member}")
        return v.decided()


def array_member():
    """The abutment pair array of every built cell, as a batch member (DRC and our deck only)."""
    from .abut import pair_array
    from .batch.members import Member
    from .cells import catalogue
    gds = pair_array({n: cell_dir(n) / f"{n}.gds" for n in catalogue()}, BUILD / "abut" / f"{ARRAY}.gds", ARRAY)
    return Member(ARRAY, gds, ARRAY)


def run(cells: list[str] | None = None, quiet: bool = True) -> Signoff:
    """Build every cell, make every damaged copy, run the batch (or read its cached verdicts).

    ``cells``: only these catalogue cells and their damages (no array, strip, storage case or
    div7), in a batch of their own under build/signoff/subset.
    """
    import threading
    from .batch.run import run_batch
    from .build import LIB_DIR
    from .damage import harness
    from .damage.cases import member_of
    from .damage.liberty import LibChecks
    from .damage.local import LocalChecks
    from .verify.libcheck.bench import measure
    build("all", quiet=True)
    full = cells is None
    bench: dict = {}

    def liberty_bench():
        try:
            for c in harness.LIB_CORNERS:
                bench[c] = measure(LIB_DIR / f"siloop_{c}.lib", c, cells, quiet=True)
        except BaseException as exc:          # raised below, in the caller's thread
            bench["error"] = exc
    thread = threading.Thread(target=liberty_bench, name="libcheck")
    thread.start()
    try:
        targets = harness.targets(cells, extras=full)
        made = harness.make_all(harness.jobs(targets, extras=full))
        members = [member_of(t) for t in targets] + ([array_member()] if full else [])
        members += [m.member for _, m, _ in made if m is not None and m.member is not None]
        batch = run_batch(members, WORK if full else WORK / "subset", TOP, quiet=quiet)
        local = LocalChecks()
        for t in targets:
            if t.name in local.cells:
                local.baseline("xor", t.name)
    finally:
        thread.join()
    if "error" in bench:
        raise bench["error"]
    made += harness.planted_liberty(bench, cells)
    outcomes = harness.judge(made, batch, local, lib=LibChecks(bench))
    return Signoff(batch, outcomes, dict(sorted(local.closest.items())), bench)
