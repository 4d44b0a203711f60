"""Run every damage through the check ladder (the check it is aimed at first, then the others
cheapest first; stop at the first catch), in parallel.

For each damage: write the damaged copy under build/damage/<target>/<damage>/, run the checks
(``order_for``) until one fails on it, then run that same check on the undamaged target, which must
pass (else the catch proves nothing). A damage no check catches survives: `run` reports it and the
test fails. Verdicts are cached by input hash, so a re-run only redoes what changed.
"""

from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from siloop.build import BUILD
from siloop.verify.hardening import catalogue_pairs

from . import gdsops, mutations
from .cases import Target, array_target, cell_target, storage_case
from .checks import ORDER, Case, Verdict, run_check

WORK = BUILD / "damage"


@dataclass
class Job:
    """One damage on one target."""

    target: str
    damage: str
    make: object                       # callable(out_dir) -> (damaged Case, undamaged Case, description)


@dataclass
class Outcome:
    target: str
    damage: str
    what: str = ""
    verdicts: list[Verdict] = field(default_factory=list)
    caught_by: str | None = None
    baseline_ok: bool = True
    applicable: bool = True
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.applicable or (self.caught_by is not None and self.baseline_ok)


def _case(t: Target, work, gds=None) -> Case:
    spec = t.spec
    return Case(name=t.name, work=work, gds=gds or t.gds, cdl=t.cdl,
                devices=bool(spec.devices()) if spec else True,
                pairs=tuple(spec.storage) if spec else tuple(catalogue_pairs()))   # the array: every cell's


def _gds_job(t: Target, dname: str, fn) -> Job:
    def make(out):
        lib, cell = gdsops.load(t.gds, t.name)
        what = fn(t, cell)
        gds = gdsops.save(lib, out / f"{t.name}.gds")
        return _case(t, out, gds), _case(t, WORK / t.name / "_undamaged"), what
    return Job(t.name, dname, make)


def _storage_job(t: Target) -> Job:
    """Drains closer: the spec redrawn without its diffusion breaks, else (no break to remove, as
    in sl_dff) one drain's diffusion grown toward its partner in the GDS."""
    def make(out):
        try:
            d = mutations.storage_squeezed(t, out)
        except mutations.NotApplicable:
            lib, cell = gdsops.load(t.gds, t.name)
            what = mutations.storage_drain_grown(t, cell)
            gds = gdsops.save(lib, out / f"{t.name}.gds")
            return _case(t, out, gds), _case(t, WORK / t.name / "_undamaged"), what
        return _case(d, out), _case(t, WORK / t.name / "_undamaged"), \
            "diffusion breaks between the storage drains removed (same circuit, drains closer)"
    return Job(t.name, "storage_drains_squeezed", make)


def _div7_job() -> Job:
    def make(out):
        from siloop.ring import divider
        bad, good = mutations.div7_tap_moved(), divider(7)
        return (Case("div7", out, divider=bad), Case("div7", WORK / "div7" / "_undamaged", divider=good),
                f"NOR taps Q{list(bad.nor_inputs)} instead of Q{list(good.nor_inputs)}")
    return Job("div7", "div7_tap_moved", make)


def jobs(cells: list[str] | None = None, extras: bool = True) -> list[Job]:
    """All damages: the common set and the specials on every cell, the storage case, array, div7."""
    from siloop.cells import catalogue
    names = list(catalogue()) if cells is None else cells
    out: list[Job] = []
    for n in names:
        t = cell_target(n)
        for dname, fn in {**mutations.COMMON, **mutations.specials(n)}.items():
            out.append(_gds_job(t, dname, fn))
        if t.spec.storage:
            out.append(_storage_job(t))
    if extras:
        out.append(_storage_job(storage_case()))
        arr = array_target()
        for dname, fn in mutations.GAPS.items():
            out.append(_gds_job(arr, dname, fn))
        out.append(_div7_job())
    return out


def order_for(damage: str, devices: bool = True) -> tuple[str, ...]:
    """The checks a damage meets: the one it is aimed at (mutations.AIMED), then the rest
    cheapest first (checks.ORDER). A cell without transistors (fill, decap ring) has no circuit
    for the kit LVS to compare: what a damage changes there is its rails and ring, our deck's."""
    aim = mutations.AIMED.get(damage)
    if aim == "kit_lvs" and not devices:
        aim = "deck"
    return ((aim,) if aim else ()) + tuple(c for c in ORDER if c != aim)


def run_job(job: Job) -> Outcome:
    """Damage, then checks (``order_for``) until one catches; then the baseline of that check."""
    t0 = time.perf_counter()
    o = Outcome(job.target, job.damage)
    out = WORK / job.target / job.damage
    try:
        bad, good, o.what = job.make(out)
    except mutations.NotApplicable as exc:
        o.applicable, o.what = False, f"n/a: {exc}"
        return o
    for check in order_for(job.damage, bad.devices):
        v = run_check(check, bad)
        if v.caught is None:
            continue
        o.verdicts.append(v)
        if v.caught:
            o.caught_by = check
            base = run_check(check, good)
            o.baseline_ok = base.caught is False
            break
    o.seconds = time.perf_counter() - t0
    return o


def run(job_list: list[Job], workers: int | None = None, quiet: bool = False) -> list[Outcome]:
    """Run the jobs in parallel (SILOOP_JOBS workers, default one per core: each check is one
    single-threaded KLayout, Magic or Netgen process), progress on stderr."""
    workers = workers or int(os.environ.get("SILOOP_JOBS", "0")) or os.cpu_count() or 1
    results: list[Outcome] = []
    with ThreadPoolExecutor(max_workers=workers) as ex:
        for i, o in enumerate(ex.map(run_job, job_list), 1):
            results.append(o)
            if not quiet:
                status = ("n/a" if not o.applicable else f"caught by {o.caught_by}" if o.caught_by
                          else "SURVIVED")
                if o.caught_by and not o.baseline_ok:
                    status += " (but the undamaged input fails it too)"
                print(f"[{i}/{len(job_list)}] {o.target} {o.damage}: {status} ({o.seconds:.1f} s)",
                      file=sys.stderr)
    return results


def survivors(results: list[Outcome]) -> list[Outcome]:
    return [o for o in results if not o.ok]


