"""The damage matrix: every damage and every control through every check, in one batch.

Each job writes its damaged copy under build/damage/<target>/<damage>/: a GDS (a geometric edit:
``mutations``, ``spacing``, ``opens``; a kit cell under our cell's name), a CDL (``cdl``: a W
past an LVS tolerance, two ports swapped), a LEF (a pin moved off its shape) or a divider
definition (div7). A copy of a layout becomes a batch member named ``<target>__<damage>``; the
sign-off batch (``siloop.signoff``) holds it beside its undamaged target, and each batched check
runs once over the whole batch; the LEF-vs-GDS check and the XOR against the kit run here, on
every copy of a catalogue cell's layout or LEF (``local``). For every damage and every check the
matrix then holds:

* caught: the check fails on the damaged copy and passes on its undamaged target;
* caught, but the undamaged target fails it too (proves nothing, so it does not count);
* pass: the check ran and did not see the damage;
* n/a: the check does not apply (the ring check to layouts, LVS to arrays, the layout checks to
  a divider definition);
* no verdict: the check could not judge this copy (a tool hung on it): neither a catch nor a pass.

A damage survives when no check catches it, or when the check it is aimed at (a spacing damage:
the kit DRC, naming the rule it breaks) does not. A control (a W just inside an LVS tolerance, a
space moved to exactly its rule) is not a damage: it must pass the check it is aimed at.
"""

from __future__ import annotations

import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from siloop.build import BUILD
from siloop.cores import pool_size
from siloop.errors import SiloopError
from siloop.verify.libcheck.spec import from_cell_spec

from . import cdl as cdl_damage
from . import gdsops, liberty, mutations, opens, spacing
from .cases import Target, cell_target, member_of, storage_case, strip_target

WORK = BUILD / "damage"
CHECKS = ("ring", "deck", "kit_drc", "kit_lvs", "netgen", "lef", "xor", "lib")
LOCAL = ("lef", "xor")                    # run in this process (``local``), not in the batch
LIB_CORNERS = ("typ", "slow")             # the Liberty files the bench (and its damages) cover


@dataclass
class Made:
    """What a job made: a batch member (a damaged layout or netlist) or a divider definition."""

    what: str
    member: object | None = None          # siloop.batch.members.Member
    divider: object | None = None
    lef: Path | None = None               # a damaged copy of the committed LEF
    expect: str = ""                      # the rule (entry) the aimed check must name
    liberty: tuple[str, str] | None = None  # (corner, a damaged one-cell copy of the committed Liberty)


@dataclass
class Job:
    """One damage (or control) on one target."""

    target: str
    damage: str
    make: object                          # callable(out_dir) -> Made
    control: str | None = None            # the check a control must pass
    aim: str | None = None                # the check a damage must be caught by


@dataclass
class Outcome:
    target: str
    damage: str
    what: str = ""
    control: str | None = None
    aim: str | None = None
    expect: str = ""
    applicable: bool = True
    verdicts: dict[str, object] = field(default_factory=dict)   # check -> MemberVerdict | None (n/a)
    baseline_ok: dict[str, bool] = field(default_factory=dict)  # check -> undamaged target passes

    @property
    def caught_by(self) -> list[str]:
        return [c for c in CHECKS if (v := self.verdicts.get(c)) is not None and not v.error
                and v.failed and self.baseline_ok.get(c)]

    @property
    def undecided(self) -> list[str]:
        """The checks that gave no verdict on this copy."""
        return [c for c in CHECKS if (v := self.verdicts.get(c)) is not None and v.error]

    @property
    def ok(self) -> bool:
        if not self.applicable:
            return True
        if self.control:
            v = self.verdicts.get(self.control)
            return v is not None and not v.error and not v.failed
        if self.aim:
            v = self.verdicts.get(self.aim)
            return self.aim in self.caught_by and (not self.expect or self.expect in v.counts)
        return bool(self.caught_by)


def _gds_job(t: Target, dname: str, fn, aim: str | None = None, expect: str = "") -> Job:
    def make(out: Path) -> Made:
        lib, cell = gdsops.load(t.gds, t.name)
        what = fn(t, cell)
        gds = gdsops.save(lib, out / f"{t.name}.gds")
        return Made(what, member_of(t, f"{t.name}__{dname}", gds=gds), expect=expect)
    return Job(t.name, dname, make, aim=aim)


def _cdl_job(t: Target, dname: str, fn, control: str | None = None) -> Job:
    def make(out: Path) -> Made:
        path, what = fn(t.cdl, out)
        return Made(what, member_of(t, f"{t.name}__{dname}", cdl=path))
    return Job(t.name, dname, make, control)


def _spacing_jobs(t: Target, which: str) -> list[Job]:
    """``which`` ("metal1", "frontend") space moved 5 nm under its rule ("below": a damage the kit
    DRC must name) and the same edge moved to exactly the rule ("at": a control the kit DRC must
    pass). The move is found once for both."""
    found: dict = {}
    lock = threading.Lock()

    def job(kind: str) -> Job:
        dname = f"spacing_{which}_{kind}"

        def make(out: Path) -> Made:
            with lock:
                if "move" not in found:
                    found["move"] = spacing.find(t.layout.shapes, which)
            move = found["move"]
            rule = spacing.load_rules()[move.rule]
            lib, cell = gdsops.load(t.gds, t.name)
            what = spacing.apply(move, cell, round(rule - spacing.UNDER, 4) if kind == "below" else rule)
            return Made(what, member_of(t, f"{t.name}__{dname}", gds=gdsops.save(lib, out / f"{t.name}.gds")),
                        expect=move.rule)
        if kind == "below":
            return Job(t.name, dname, make, aim="kit_drc")
        return Job(t.name, dname, make, control="kit_drc")
    return [job("below"), job("at")]


def _lef_job(t: Target) -> Job:
    """A copy of the committed LEF with one pin RECT of ``t`` moved by one site."""
    def make(out: Path) -> Made:
        from siloop.fsio import write_atomic
        from siloop.template import template
        from siloop.verify import lefcheck
        from .local import COMMITTED_LEF
        text, what = lefcheck.move_pin_rect(COMMITTED_LEF.read_text(), t.name, template().site_w)
        return Made(what, lef=write_atomic(out / COMMITTED_LEF.name, text))
    return Job(t.name, "lef_pin_moved", make, aim="lef")


def _kit_copy_job(t: Target, kit_cell: str, mirrored: bool) -> Job:
    """The kit cell ``kit_cell`` (mirrored or not) under ``t``'s name: what the XOR must refuse."""
    dname = "kit_cell_mirrored" if mirrored else "kit_cell_renamed"

    def make(out: Path) -> Made:
        from siloop.verify import kitxor
        gds = kitxor.kit_cell_copy(kit_cell, t.name, out / f"{t.name}.gds", mirrored=mirrored)
        return Made(f"{kit_cell}{' mirrored (MY)' if mirrored else ''} written as {t.name}",
                    member_of(t, f"{t.name}__{dname}", gds=gds))
    return Job(t.name, dname, make, aim="xor")


def _liberty_job(t: Target, corner: str, damage: str) -> Job:
    """A damage to the cell's group in a copy of lib/siloop_<corner>.lib (``liberty``)."""
    def make(out: Path) -> Made:
        from siloop.fsio import write_atomic
        from siloop.verify.libcheck.plan import plan_cell
        from siloop.verify.libcheck.spec import from_cell_spec
        text, lib = _committed_liberty(corner)
        what, changes = liberty.edits(damage, text, lib.one("cell", t.name), plan_cell(lib, from_cell_spec(t.spec)))
        copy = liberty.apply(text, lib, t.name, changes)
        write_atomic(out / f"siloop_{corner}.lib", copy)
        return Made(f"{what} ({corner})", liberty=(corner, copy), expect=liberty.EXPECT[damage])
    return Job(t.name, damage if corner == "typ" else f"{damage}_{corner}", make, aim="lib")


def planted_liberty(measured: dict, cells: list[str] | None = None) -> list[tuple[Job, Made, str]]:
    """The planted entries of ``liberty.PLANTED``, made once the bench has measured (``measured``:
    {corner: Measured}): just past the limit a damage the bench must catch naming the entry, just
    inside a control it must pass, on each side of the bench's value."""
    out = []
    for case in liberty.PLANTED:
        cell, corner, entry = case[:3]
        if (cells is not None and cell not in cells) or corner not in measured:
            continue
        for side, sname in ((1, "above"), (-1, "below")):
            for k, role in ((liberty.PAST, "past"), (liberty.INSIDE, "inside")):
                what, copy = liberty.planted_copy(measured, case, side, k)
                name = f"liberty_{entry}_{role}_{sname}" + ("" if corner == "typ" else f"_{corner}")
                if any((j.target, j.damage) == (cell, name) for j, _, _ in out):
                    raise SiloopError(f"planted Liberty entries: two named {name} on {cell}")
                job = Job(cell, name, None, control="lib" if role == "inside" else None,
                          aim="lib" if role == "past" else None)
                out.append((job, Made(what, liberty=(corner, copy), expect=entry if role == "past" else ""), ""))
    return out


def _committed_liberty(corner: str):
    """(text, parsed) of the committed lib/siloop_<corner>.lib (``liberty.committed``: read once)."""
    from siloop.build import LIB_DIR
    return liberty.committed(LIB_DIR / f"siloop_{corner}.lib")


def _storage_job(t: Target) -> Job:
    """Drains closer: the spec redrawn without its diffusion breaks, else (no break to remove, as
    in sl_dff) one drain's diffusion grown toward its partner in the GDS."""
    name = f"{t.name}__storage_drains_squeezed"

    def make(out: Path) -> Made:
        try:
            d = mutations.storage_squeezed(t, out)
        except mutations.NotApplicable:
            lib, cell = gdsops.load(t.gds, t.name)
            what = mutations.storage_drain_grown(t, cell)
            return Made(what, member_of(t, name, gds=gdsops.save(lib, out / f"{t.name}.gds")),
                        expect="STOR.a")
        return Made("diffusion breaks between the storage drains removed (same circuit, drains closer)",
                    member_of(t, name, gds=d.gds, cdl=d.cdl), expect="STOR.a")
    return Job(t.name, "storage_drains_squeezed", make, aim="deck")


def _div7_job() -> Job:
    def make(out: Path) -> Made:
        from siloop.ring import divider
        bad, good = mutations.div7_tap_moved(), divider(7)
        return Made(f"NOR taps Q{list(bad.nor_inputs)} instead of Q{list(good.nor_inputs)}", divider=bad)
    return Job("div7", "div7_tap_moved", make)


OPENS = {"sd_cont_removed": opens.sd_cont_removed, "inner_node_cut": opens.inner_node_cut}
KIT_COPIES = {"sl_inv_1": ("sg13g2_inv_1",)}     # our cell -> the kit cells written under its name


def targets(cells: list[str] | None = None, extras: bool = True) -> list[Target]:
    """The undamaged targets: catalogue cells (all, or ``cells``), the storage case, the strip."""
    from siloop.cells import catalogue
    names = list(catalogue()) if cells is None else cells
    out = [cell_target(n) for n in names]        # the generator is not thread-safe
    if extras:
        out += [storage_case(), strip_target()]
    return out


def jobs(tgts: list[Target], extras: bool = True) -> list[Job]:
    """All damages and controls on ``tgts`` (and div7 with ``extras``)."""
    from siloop.cells import catalogue
    cells = catalogue()
    out: list[Job] = []
    for t in tgts:
        if t.spec is None:                       # the abutment strip: ring gaps only
            out += [_gds_job(t, d, fn) for d, fn in mutations.GAPS.items()]
            continue
        if t.name in cells:
            out += [_gds_job(t, d, fn) for d, fn in {**mutations.COMMON, **mutations.specials(t.name),
                                                     **OPENS}.items()]
            out += [j for w in spacing.WHICH for j in _spacing_jobs(t, w)]
            out.append(_lef_job(t))
            out += [_kit_copy_job(t, kit, m) for kit in KIT_COPIES.get(t.name, ()) for m in (False, True)]
            kind = from_cell_spec(t.spec).kind          # as the bench plans the cell
            out += [_liberty_job(t, c, d) for c in LIB_CORNERS for d in liberty.damages_for(c, kind, t.name)]
            if t.spec.devices():
                out += [_cdl_job(t, d, fn) for d, fn in cdl_damage.DAMAGES.items()]
                out += [_cdl_job(t, d, fn, check) for d, (fn, check) in cdl_damage.CONTROLS.items()]
        if t.spec.storage:
            out.append(_storage_job(t))
            out += [_gds_job(t, d, fn, aim="deck", expect="STOR.c") for d, fn in mutations.STORAGE_MARKS.items()]
    if extras:
        out.append(_div7_job())
    return out


def make_all(job_list: list[Job]) -> list[tuple[Job, Made | None, str]]:
    """Run every job's ``make`` (in parallel); (job, made or None if not applicable, why not)."""
    def one(job: Job):
        try:
            return job, job.make(WORK / job.target / job.damage), ""
        except mutations.NotApplicable as exc:
            return job, None, f"n/a: {exc}"
    with ThreadPoolExecutor(pool_size()) as ex:
        return list(ex.map(one, job_list))


def judge(made: list[tuple[Job, Made | None, str]], batch, local=None,
          checks: tuple[str, ...] = CHECKS, lib=None) -> list[Outcome]:
    """Outcomes of every job from the batch's verdicts (``batch.of(check, member)``), for
    "lef" and "xor" from ``local`` (a ``local.LocalChecks``), for "lib" (the independent Liberty
    bench on a damaged Liberty copy) from ``lib`` (a ``liberty.LibChecks``)."""
    from siloop.ring import check as ring_check, divider
    out = []
    for job, m, why in made:
        o = Outcome(job.target, job.damage, control=job.control, aim=job.aim)
        if m is None:
            o.applicable, o.what = False, why
            out.append(o)
            continue
        o.what, o.expect = m.what, m.expect
        for c in checks:
            if c == "lib":
                if m.liberty is None:
                    o.verdicts[c] = None
                    continue
                if lib is None:
                    raise SiloopError("Liberty damages made but no bench measurements to judge them")
                v, base = lib.judge(job.target, f"{job.target}__{job.damage}", m.liberty)
                o.verdicts[c], o.baseline_ok[c] = v, not base.failed
                continue
            if m.liberty is not None:
                o.verdicts[c] = None
                continue
            if c in LOCAL:
                v, base = local.judge(c, job.target, m)
                o.verdicts[c] = v
                if v is not None:
                    o.baseline_ok[c] = not base.decided().failed
                continue
            if c == "ring":
                if m.divider is None:
                    o.verdicts[c] = None
                    continue
                from siloop.batch.verdict import MemberVerdict
                _, bad = ring_check(m.divider)
                _, good = ring_check(divider(7))
                o.verdicts[c] = MemberVerdict(c, job.target, bool(bad), "; ".join(bad)[:200])
                o.baseline_ok[c] = not good
                continue
            if m.member is None:
                o.verdicts[c] = None
                continue
            v, base = batch.of(c, m.member.name), batch.of(c, job.target)
            if v is None:
                o.verdicts[c] = None
                continue
            if base is None:
                raise SiloopError(f"{c}: no verdict for the undamaged {job.target}")
            o.verdicts[c] = v              # undecided (v.error) is neither a catch nor a pass
            o.baseline_ok[c] = not base.decided().failed
        out.append(o)
    return out


def survivors(results: list[Outcome]) -> list[Outcome]:
    return [o for o in results if not o.ok]
