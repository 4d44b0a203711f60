"""The kit LVS (``run_lvs.py --run_mode=deep``) on a batch, one verdict per member.

Each member sits in the LVS GDS inside a wrapper cell ``<member>__ports`` that carries its pin
labels (``layout.assemble``). The schematic holds every member's own subckt (renamed to the
member) and, for each, a wrapper subckt that instantiates it with the port order of the
reference design (``Member.ports``, never the member's own ``.SUBCKT`` line) on nets named after
the ports; the top instantiates every wrapper. The kit deck compares every circuit on its own
(a circuit whose child does not match is skipped, so one wrapper per member keeps one bad
member from hiding the others' ports). A member's verdict, read from the cross-reference of the
run's .lvsdb (``klayout.db``), has three terms:

* circuit: the member's layout circuit and schematic subckt were paired and match (a wrong W,
  an open, a short, a removed contact), and each of its pins pairs a schematic pin of the same
  name, as a per-cell LVS binds them (a pin label moved off its wire);
* ports: its wrapper matches and every net of the wrapper pairs a layout net and a schematic net
  of the same name. Pins are bound by topology inside the compare, so two ports swapped in a
  ``.SUBCKT`` line with the body unchanged still match as circuits; the names show it (a per-cell
  LVS binds pins by name and cannot see it);
* devices, for a member whose reference has no transistor (fill): no device is extracted in its
  cells. The deck writes no circuit for a cell without devices, so the report cannot show that
  such a member was read; the batch GDS holds it (``layout.assemble``).

A member with transistors whose circuit and wrapper are missing from the report fails when its
schematic's devices were flattened into the top unmatched (its layout extracted to nothing: all
its devices shorted out); else it gets an undecided verdict, never a pass.
"""

from __future__ import annotations

import re
from pathlib import Path

from siloop.errors import SiloopError
from siloop.fsio import write_atomic
from siloop.verify.lvs import run_lvs

from .layout import Manifest, wrapper
from .members import Member
from .verdict import MemberVerdict

_SUBCKT = re.compile(r"^\.SUBCKT\s+(\S+)(.*?)^\.ENDS\b[^\n]*\n?", re.I | re.M | re.S)


def member_subckt(m: Member) -> str:
    """The subckt ``m.top`` of ``m.cdl``, renamed to ``m.name``."""
    try:
        text = Path(m.cdl).read_text()
    except OSError as exc:
        raise SiloopError(f"batch member {m.name}: cannot read {m.cdl}: {exc}") from None
    for sub in _SUBCKT.finditer(text):
        if sub.group(1).lower() == m.top.lower():
            return f".SUBCKT {m.name}{sub.group(2)}.ENDS\n"
    raise SiloopError(f"batch member {m.name}: no .SUBCKT {m.top} in {m.cdl}")


def schematic(members: list[Member], top: str) -> str:
    """The batch CDL: every member's subckt, its wrapper, and the top instantiating the wrappers."""
    parts, inst = [], []
    for i, m in enumerate(x for x in members if x.cdl is not None):
        parts.append(member_subckt(m))
        parts.append(f".SUBCKT {wrapper(m.name)} VSS\nX0 {' '.join(m.ports)} {m.name}\n.ENDS\n")
        inst.append(f"X{i} VSS {wrapper(m.name)}")
    return ("* siloop batch (generated)\n\n" + "\n".join(parts) + "\n"
            + "\n".join([f".SUBCKT {top} VSS", *inst, ".ENDS"]) + "\n")


def _status_name(st) -> str:
    return str(st).split(".")[-1]


MATCH = "Match"


def read_xref(lvsdb: Path, members: list[Member], man: Manifest) -> dict[str, MemberVerdict]:
    """Per-member verdicts from the .lvsdb of a batch run."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    names = ", ".join(m.name for m in members if m.cdl is not None)
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as exc:
        raise SiloopError(f"cannot read LVS report {lvsdb}: {exc}; no verdict for {names}") from None
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None:
        raise SiloopError(f"LVS report {lvsdb} holds no cross-reference; no verdict for {names}")
    pairs = {}
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        pairs[(a.name if a else b.name).lower()] = cp
    flattened = _flattened_into_top(lvs, man.top, members)
    owned = {p.name: {c.lower() for c in p.cells} for p in man.members}
    out = {}
    for m in members:
        if m.cdl is None:
            continue
        v = out[m.name] = MemberVerdict("kit_lvs", m.name)
        fails: list[str] = []
        if m.devices:
            cp, wp = pairs.get(m.name.lower()), pairs.get(wrapper(m.name).lower())
            if cp is None and wp is None and flattened.get(m.name):
                v.failed = True
                v.detail = (f"no circuit extracted from its layout: its schematic's {flattened[m.name]} "
                            "device(s) stand unmatched in the top")
                continue
            if cp is None or wp is None:
                v.error = f"its {'circuit' if cp is None else 'wrapper'} is not in the report"
                continue
            st = _status_name(cp.status())
            if st != MATCH:
                fails.append(f"circuit {st}")
            else:
                fails += _pin_names(xref, cp) + _port_names(xref, wp, m.ports)
        fails += _devices_of_deviceless(lvs, m, owned.get(m.name, {m.name.lower()}))
        v.failed, v.detail = bool(fails), "; ".join(fails)[:300]
    return out


def _flattened_into_top(lvs, top: str, members: list[Member]) -> dict[str, int]:
    """Member -> number of its schematic devices the compare flattened into the top circuit. The
    deck drops a layout circuit that extracts to nothing (a cell whose devices are all shorted
    out) and then flattens the member's schematic into the top, under the instance names the
    top gives it (``X<i>`` of ``schematic``: device ``<i>.<...>``)."""
    ref = lvs.reference
    tc = ref.circuit_by_name(top.upper()) or ref.circuit_by_name(top) if ref is not None else None
    if tc is None:
        return {}
    by_index = {str(i): m.name for i, m in enumerate(x for x in members if x.cdl is not None)}
    out: dict[str, int] = {}
    for d in tc.each_device():
        who = by_index.get(d.expanded_name().split(".", 1)[0])
        if who:
            out[who] = out.get(who, 0) + 1
    return out


def _names(pair) -> tuple[str, str]:
    a, b = pair.first(), pair.second()
    return (a.expanded_name() if a else "none"), (b.expanded_name() if b else "none")


def _pin_names(xref, cp) -> list[str]:
    """The member's own pins: each layout pin (named by the cell's pin label) pairs a schematic pin
    of the same name, as a per-cell LVS binds them (a label moved off its wire leaves its pin
    unnamed, or names another)."""
    out = []
    for pp in xref.each_pin_pair(cp):
        la, sb = _names(pp)
        if la.lower() != sb.lower():
            out.append(f"pin {sb} is the layout's {la}")
    return out


def _port_names(xref, wp, ports: tuple[str, ...]) -> list[str]:
    """Why the wrapper of a matching member fails: its status, a port with no net of its name on
    either side, nets paired under other names."""
    st = _status_name(wp.status())
    out = [] if st == MATCH else [f"ports {st}"]
    seen = set()
    for np in xref.each_net_pair(wp):
        la, sb = _names(np)
        seen |= {n.lower() for n in la.split(",")}
        if la.lower() != sb.lower():
            out.append(f"port {sb} is the layout's {la}")
    out += [f"port {p} has no layout net of its name" for p in ports if p.lower() not in seen]
    return out


def _devices_of_deviceless(lvs, m: Member, cells: set[str]) -> list[str]:
    """A device-less member: the devices extracted in the cells it owns (none, or a failure)."""
    if m.devices:
        return []
    n = sum(sum(1 for _ in c.each_device()) for c in lvs.netlist().each_circuit() if c.name.lower() in cells)
    return [f"{n} device(s) extracted from a cell that has none"] if n else []


def run(man: Manifest, members: list[Member], batch_dir: Path) -> dict[str, MemberVerdict]:
    """Kit LVS of the batch's LVS GDS against its CDL; per-member verdicts."""
    batch_dir = Path(batch_dir)
    cdl = write_atomic(batch_dir / f"{man.top}.cdl", schematic(members, man.top))
    r = run_lvs(batch_dir / man.lvs_gds, cdl, man.top, batch_dir / "kit_lvs", extra_args=["--run_mode=deep"])
    if r.lvsdb is None:
        raise SiloopError(f"kit LVS of the batch wrote no .lvsdb in {batch_dir / 'kit_lvs'}")
    return read_xref(r.lvsdb, members, man)
