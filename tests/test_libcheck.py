"""The independent Liberty bench (verify/libcheck; SPEC.md CI contract 6) on the committed typ and
slow Liberty files, planned from the cell specs: every arc of every cell at the two ends of its
table, every entry type of each cell kind (a flip-flop's clock-pin energy per (D, Q) state,
data-pin energy per clock level and minimum pulse widths among them), the facts (function,
three_state, ff, timing_sense, timing_type, a clock pin's 0 where Q's arc carries the energy) by
simulation, and the file's kind, pins and arcs beside the spec's.

The bench measures in the sign-off's thread (tests/conftest.py, ``signoff.libcheck``). Here:
- every catalogue cell is planned and judged, each kind with every entry type it has, every arc
  of its spec at both ends of its table;
- the shared case c-libcheck-plan (issue 49): a file whose inverter lost its only arc, and one
  whose NOR3's C arc has its cell_fall halved, each measured afresh (planned from the file under
  test) must fail;
- a delay table of any arc of any cell halved or doubled in a copy fails, that arc alone;
- the verdict per corner goes through docs/unmet.md (a failing entry stands there as a listed
  miss, with its numbers);
- build/reports/libcheck.md (with the calibration on two kit cells beside the kit Liberty) is the
  committed docs/reports/libcheck.md, within one unit of each printed digit;
- planted faults in a copy of the committed file: one entry just past its limit, on each side and
  for each limit kind, fails, and only that entry; its twin just inside passes;
- a garbled file, a missing cell, a missing table point, a missing measurement, a missing tool or
  GDS is a failure, never a pass;
- the bench imports nothing of the characteriser.
"""

from __future__ import annotations

import ast
import re
from pathlib import Path

import pytest

from siloop.cells import catalogue
from siloop.damage import liberty as libdamage
from siloop.errors import SiloopError
from siloop.reportcmp import differences
from siloop.unmet import gate, rows as unmet_rows
from siloop.verify.libcheck import command, judge as J, liberty, logic, spec
from siloop.verify.libcheck.bench import measure
from siloop.verify.libcheck.plan import Probe

pytestmark = pytest.mark.slow
CORNERS = ("typ", "slow")
REPORT = Path(__file__).resolve().parents[1] / "docs" / "reports" / "libcheck.md"
PACKAGE = Path(J.__file__).parent

# every entry type a cell kind has, each judged on every cell of that kind (``types``: the entry's
# name, and for a flip-flop's pin energies and pulse widths also where it stands)
FF_PINS = {"rise_power @ internal_power CLK", "fall_power @ internal_power CLK", "rise_power @ internal_power D",
           "fall_power @ internal_power D", "rise_constraint @ min_pulse_width", "fall_constraint @ min_pulse_width"}
ENTRIES = {
    "combinational": {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                      "rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range",
                      "leakage_power", "cell_leakage_power", "function", "timing_sense", "timing_type"},
    "flipflop": {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                 "rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range",
                 "leakage_power", "cell_leakage_power", "function", "ff", "timing_sense", "timing_type",
                 "rise_constraint", "fall_constraint"} | FF_PINS,
    "constant": {"function", "cell_leakage_power"},
    "nopins": {"cell_leakage_power"},
}
for _k in ENTRIES:
    ENTRIES[_k] |= {"kind", "pins", "arcs"}        # the file's kind, pins and arcs beside the spec's
ENTRIES["tristate"] = ENTRIES["combinational"] | {"three_state"}


def types(r: J.Row) -> set[str]:
    """A row's entry types: its entry, and ``<entry> @ internal_power <pin>`` for a pin's own energy
    (no related pin), ``<entry> @ min_pulse_width`` for a pulse width."""
    out = {r.entry}
    if r.where.startswith("internal_power") and " when " in r.where and "<-" not in r.where:
        out.add(f"{r.entry} @ {r.where.split(' when')[0]}")
    if "min_pulse_width" in r.where:
        out.add(f"{r.entry} @ min_pulse_width")
    return out


@pytest.fixture(scope="module")
def measured(signoff):
    return signoff.libcheck


@pytest.fixture(scope="module")
def judged(measured):
    return {c: m.judge() for c, m in measured.items()}


@pytest.fixture(scope="module")
def kit():
    return command.kit(CORNERS, quiet=True)


def test_every_cell_and_every_entry_type_of_its_kind(measured, judged):
    duties = spec.ours()
    for corner in CORNERS:
        plans = {p.cell: p for p in measured[corner].plans}
        assert set(plans) == set(catalogue()), corner
        for cell, p in plans.items():
            have = set().union(*(types(r) for r in judged[corner] if r.cell == cell))
            assert ENTRIES[p.kind] <= have, (corner, cell, p.kind, ENTRIES[p.kind] - have)
            for out, rel, ttype in duties[cell].arcs():     # every arc of the spec, at both ends
                if ttype in ("setup_rising", "hold_rising", "min_pulse_width"):
                    continue
                pts = {r.point for r in judged[corner] if r.cell == cell and r.entry == "cell_rise"
                       and r.where.startswith(f"{out} <- {rel} {ttype}")}
                assert pts == {"(0,0)", "(6,6)"}, (corner, cell, out, rel, ttype, pts)
            if p.kind == "flipflop":                 # every (D, Q) state of the clock pin; 0 where Q moves
                rows = [r for r in judged[corner] if r.cell == cell and r.where.startswith("internal_power CLK when")]
                assert {r.where.split("when ")[1] for r in rows} == {"!D&!Q", "!D&Q", "D&!Q", "D&Q"}, (cell, rows)
                assert {r.where.split("when ")[1] for r in rows if r.fact} == {"!D&Q", "D&!Q"}, (cell, rows)
            if p.kind == "tristate":                 # the enable and the disable arc both
                ttypes = {r.where.split()[-1] for r in judged[corner] if r.cell == cell and r.entry == "cell_rise"}
                assert {"three_state_enable", "three_state_disable", "combinational"} <= ttypes, (cell, ttypes)
    selects = [r for r in judged["typ"] if r.cell.startswith("sl_mux") and r.entry == "rise_power"
               and re.search(r"<- S[01]?\b", r.where)]
    assert selects and all(" when " in r.where for r in selects), "a multiplexer select's power per state"


@pytest.mark.parametrize("corner", CORNERS)
def test_every_arc_of_every_cell_within_its_table(judged, corner):
    """Every entry of every cell within its limit; a miss stands in docs/unmet.md with its count of
    failing entries first (a new miss in a cell that already fails changes it) and names each
    failing entry (cell, entry, where, point) as the bench labels it."""
    rows = judged[corner]
    bad = [r for r in rows if not r.ok]
    cells = sorted({r.cell for r in bad})
    detail = "; ".join(f"{_key(r)}: file {r.liberty}, bench "
                       f"{r.measured if not isinstance(r.measured, float) else f'{r.measured:.4g}'}"
                       + (f" ({r.why})" if r.why else "") for r in bad)
    figure = (f"every arc of every cell simulated by a bench independent of the characteriser, within its "
              f"table (contract 6), {corner}")
    gate(figure, met=not bad, measured=f"{len(bad)} entries failing, in {len(cells)} of {len(catalogue())} cells: "
                                       f"{detail or 'none'}", rel=0)
    if bad:
        listed = unmet_rows()[figure].measured
        unlisted = [_key(r) for r in bad if _key(r) not in listed]
        assert not unlisted, f"failing entries not named in the docs/unmet.md row: {unlisted}"


def _key(r: J.Row) -> str:
    return f"{r.cell} {r.entry} {r.where} {r.point}".rstrip()


def _halve_c_arc(text: str, lib, cell: str) -> str:
    """c-arc-halved: the cell_fall table of the timing group related to C, every value x 0.5."""
    t = [g for g in lib.one("cell", cell).one("pin", "Y").sub("timing") if g.value("related_pin") == "C"]
    assert len(t) == 1, t
    a = t[0].one("cell_fall").attr("values")
    return text[:a.span[0]] + libdamage.scaled(a, 0.5) + text[a.span[1]:]


def _drop_timing(text: str, lib, cell: str) -> str:
    """no-timing: the timing group under pin Y with related_pin A left out."""
    t = [g for g in lib.one("cell", cell).one("pin", "Y").sub("timing") if g.value("related_pin") == "A"]
    assert len(t) == 1, t
    return text[:t[0].span[0]] + text[t[0].span[1]:]


CASE_EDITS = {"no-timing": _drop_timing, "c-arc-halved": _halve_c_arc}


def test_shared_case_libcheck_plan(measured, shared_case, tmp_path):
    """../shared/cases/c-libcheck-plan (issue 49): each edit of the committed typ Liberty the case
    names, made here, measured afresh by the bench as ``siloop libcheck --cells`` measures a file
    (planned from that file and the cell's spec), on the cell and corner the case names: the
    inverter without its arc fails its spec's arcs row (and its pin's capacitance, with nothing
    left to measure it on); the NOR3 with its C arc's cell_fall halved fails that entry."""
    readme = (shared_case("c-libcheck-plan") / "README.md").read_text()
    names = re.findall(r"^\d+\. `([\w-]+)`", readme, re.M)
    assert names == list(CASE_EDITS), f"the case names its edits {names}, the test makes {list(CASE_EDITS)}"
    m = re.search(r"Judge with the bench on (\w+) \(case 1\) and (\w+) \(case 2\) at (\w+)", readme)
    assert m, "the case's README no longer says which cells and corner to judge"
    corner = m.group(3)
    committed = Path(measured[corner].path)
    text = committed.read_text()
    lib = liberty.parse(text)
    for (name, edit), cell in zip(CASE_EDITS.items(), m.group(1, 2)):
        path = tmp_path / name / committed.name
        path.parent.mkdir()
        path.write_text(edit(text, lib, cell))
        rows = measure(path, corner, [cell], quiet=True).judge()
        bad = [(r.entry, r.where, r.point, r.why) for r in rows if not r.ok]
        if name == "no-timing":
            assert ("arcs", "cell", "", "missing: Y <- A combinational") in bad, bad
        else:
            assert bad and {(e, w) for e, w, *_ in bad} == {("cell_fall", "Y <- C combinational")}, bad


def _arcs_with_delays(cell) -> list:
    return [(pin.name, g) for pin in cell.sub("pin") for g in pin.sub("timing")
            if any(g.sub(t) for t in ("cell_rise", "cell_fall"))]


@pytest.mark.parametrize("k", [0.5, 2.0], ids=["halved", "doubled"])
@pytest.mark.parametrize("corner", CORNERS)
def test_a_delay_off_by_two_on_any_arc_fails(measured, judged, corner, k):
    """Every delay table (cell_rise, cell_fall) of every timing group of every cell, one at a time,
    halved or doubled in a copy of the committed file: the copy fails that table's entries of that
    arc and nothing else (against the committed file's own rows)."""
    m = measured[corner]
    text, lib = libdamage.committed(Path(m.path))
    tried, missed, spilled = 0, [], []
    for cp in m.plans:
        cell = lib.one("cell", cp.cell)
        base = {(r.entry, r.where, r.point) for r in judged[corner] if r.cell == cp.cell and not r.ok}
        for pin, g in _arcs_with_delays(cell):
            where = J.label(("timing", pin, g.value("related_pin"), g.value("timing_type", "combinational"),
                             g.value("when") or None))
            for t in ("cell_rise", "cell_fall"):
                a = g.one(t).attr("values")
                copy = libdamage.apply(text, lib, cp.cell, [(*a.span, libdamage.scaled(a, k))])
                new = [r for r in m.judge_cell(cp.cell, copy) if not r.ok and (r.entry, r.where, r.point) not in base]
                tried += 1
                if not new:
                    missed.append(f"{cp.cell} {t} {where}")
                elif {(r.entry, r.where) for r in new} != {(t, where)}:
                    spilled.append(f"{cp.cell} {t} {where}: {[(r.entry, r.where) for r in new]}")
    arcs = sum(len(_arcs_with_delays(lib.one("cell", c.cell))) for c in m.plans)
    assert tried == 2 * arcs and arcs >= 53, (tried, arcs)
    assert not missed and not spilled, (missed, spilled)


def test_report_is_this_run(measured, kit):
    path, _ = command.write(measured, kit)
    diff = differences(REPORT.read_text(), path.read_text(), last_digits=1)
    assert not diff, f"{REPORT} is not this run's ({path}; `siloop publish` copies it): " + "; ".join(diff)


def test_calibration_on_kit_cells_decides_every_entry(kit):
    """The same bench on sg13g2_inv_1 and sg13g2_nand2_1, against the kit Liberty (reported beside,
    not held to our limits): every entry found and measured, every fact agreeing."""
    for corner, m in kit.items():
        rows = m.judge()
        assert {p.cell for p in m.plans} == set(command.CALIBRATION)
        undecided = [r for r in rows if r.why]
        assert not undecided, (corner, undecided[:3])
        facts = [r for r in rows if r.entry in ("function", "timing_sense", "timing_type")]
        assert facts and all(r.ok for r in facts), (corner, [r for r in facts if not r.ok])


@pytest.mark.parametrize("k", [libdamage.PAST, libdamage.INSIDE], ids=["past", "inside"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("case", libdamage.PLANTED, ids=[f"{c[0]}-{c[1]}-{c[2]}" for c in libdamage.PLANTED])
def test_one_entry_just_past_its_limit_fails_alone(measured, judged, case, side, k):
    """Each limit kind, on each side of the bench's value: the entry set 1.1 x its limit away fails,
    and it alone (every other entry of the cell keeps its verdict); 0.9 x its limit away passes."""
    cell, corner, entry, where, point = case
    row = [r for r in judged[corner] if (r.cell, r.entry, r.where, r.point) == (cell, entry, where, point)]
    assert len(row) == 1 and row[0].ok, f"the committed entry must be there and pass before it is planted: {row}"
    _, copy = libdamage.planted_copy(measured, case, side, k)
    base = {(r.entry, r.where, r.point) for r in judged[corner] if r.cell == cell and not r.ok}
    rows = measured[corner].judge_cell(cell, copy)
    new = [(r.entry, r.where, r.point) for r in rows if not r.ok and (r.entry, r.where, r.point) not in base]
    assert new == ([(entry, where, point)] if k > 1 else []), new


def test_garbled_or_missing_input_fails(measured, judged):
    m = measured["typ"]
    text = Path(m.path).read_text()
    lib = liberty.parse(text)
    # a truncated file does not parse
    with pytest.raises(SiloopError):
        m.judge(text[: len(text) // 2])
    # a cell left out: its rows fail, naming it
    one = liberty.cell_library(text, lib, "sl_inv_1")
    rows = m.judge(one)
    assert all(r.ok for r in rows if r.cell == "sl_inv_1")
    missing = [r for r in rows if r.cell == "sl_nor2_1"]
    assert len(missing) == 1 and not missing[0].ok and "sl_nor2_1" in missing[0].why
    # a table one point short: the entries of that table fail (undecided, not passed)
    g = liberty.parse(one).one("cell", "sl_inv_1")
    a = J.timing(g, "Y", "A", "combinational", None).one("cell_fall").attr("values")
    cut = one[:a.span[0]] + '"0.1"' + one[a.span[1]:]
    bad = [r for r in m.judge_cell("sl_inv_1", cut) if not r.ok]
    assert bad and {r.entry for r in bad} == {"cell_fall"} and all(r.why for r in bad), bad
    # a flip-flop's clock-pin group left out: its rows fail, naming the state; the others stand
    dff = liberty.cell_library(text, lib, "sl_dff_1")
    g = [g for g in liberty.parse(dff).one("cell").one("pin", "CLK").sub("internal_power")
         if g.value("when") and logic.holds_only_in(g.value("when"), {"D": 0, "Q": 0})]
    assert len(g) == 1, "sl_dff_1's CLK internal_power when !D&!Q"
    base = {(r.entry, r.where, r.point) for r in m.judge_cell("sl_dff_1", dff) if not r.ok}
    rows = m.judge_cell("sl_dff_1", dff[:g[0].span[0]] + dff[g[0].span[1]:])
    lost = [r for r in rows if not r.ok and (r.entry, r.where, r.point) not in base]
    assert {r.where for r in lost} == {"internal_power CLK when !D&!Q"} and len(lost) == 4, lost
    assert all("0 internal_power groups of pin CLK when !D&!Q" in r.why for r in lost), lost
    # a measurement missing: the rows that read it fail
    results = dict(m.results)
    results["sl_inv_1"] = {p: r for p, r in m.results["sl_inv_1"].items() if p.kind != "dc"}
    rows = J.judge(liberty.parse(one), [p for p in m.plans if p.cell == "sl_inv_1"], results, m.conv)
    lost = [r for r in rows if not r.ok]
    assert {r.entry for r in lost} == {"function", "leakage_power", "cell_leakage_power", "timing_sense"}, lost


def test_missing_tool_or_layout_is_an_error(measured, monkeypatch, tmp_path):
    from siloop.verify.libcheck import netlist, run, spice
    m = measured["typ"]
    dut_probe = next(p for p in m.plans if p.cell == "sl_inv_1").probes[0]
    with pytest.raises(SiloopError, match="GDS not found"):
        netlist.c_netlist(tmp_path / "none.gds", "sl_inv_1", tmp_path)
    from siloop.verify.libcheck.bench import our_gds
    from siloop.verify.libcheck.setup import Dut
    nl, ports = netlist.c_netlist(our_gds("sl_inv_1"), "sl_inv_1")
    dut = Dut("sl_inv_1", "typ", nl, tuple(ports), m.conv)
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(SiloopError, match="ngspice"):
        run.simulate(dut, dut_probe, tmp_path / "sim")
    monkeypatch.undo()
    with pytest.raises(SiloopError, match="no MOS models"):
        run.simulate(Dut("sl_inv_1", "nokit", nl, tuple(ports), m.conv), dut_probe, tmp_path / "sim2")
    with pytest.raises(SiloopError, match="unknown probe"):
        run.simulate(dut, Probe("nothing", ()), tmp_path / "sim3")


def test_bench_shares_no_code_with_the_characteriser():
    """No module of the bench imports the characteriser, its ngspice runner, its netlist preparation
    (simnet, and rcmerge: its R+C netlist with every capacitor once) or liberty-parser (the
    characteriser's Liberty reader)."""
    banned = ("siloop.charlib", "siloop.spice", "siloop.verify.simnet", "siloop.verify.rcmerge", "liberty")
    for f in sorted(PACKAGE.glob("*.py")):
        tree = ast.parse(f.read_text())
        for node in ast.walk(tree):
            names = []
            if isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom) and node.level == 0:       # the module and each name from it
                names = [node.module or ""] + [f"{node.module}.{a.name}" for a in node.names]
            for n in names:
                assert not any(n == b or n.startswith(b + ".") for b in banned), (f.name, n)


def _inv_dut(m):
    from siloop.verify.libcheck import netlist
    from siloop.verify.libcheck.bench import our_gds
    from siloop.verify.libcheck.setup import Dut
    nl, ports = netlist.c_netlist(our_gds("sl_inv_1"), "sl_inv_1")
    return Dut("sl_inv_1", "typ", nl, tuple(ports), m.conv)


def test_charge_points_in_one_run_are_each_points_own(measured, tmp_path):
    """The charge probes of one pin share one ngspice process (libcheck/run.py ``_groups``: the
    drive's ramp and the load altered between runs). Each point's charges equal those of a run
    of its own to 1e-9 (the same models and steps; altering a load leaves ~1e-13 of difference),
    and the points differ from each other (an alter that did not take would repeat the first)."""
    from siloop.verify.libcheck import charge
    dut = _inv_dut(measured["typ"])
    at = [(0.0186e-9, 0.001e-12), (2.5074e-9, 0.001e-12), (0.3294e-9, 0.3e-12), (2.5074e-9, 0.3e-12)]
    together = charge.points(dut, "A", "Y", {}, at, tmp_path / "all")
    for k, (slew, load) in enumerate(at):
        alone = charge.point(dut, "A", "Y", {}, slew, load, tmp_path / f"one{k}")
        for edge in ("rise", "fall"):
            a, b = together[k][edge]["charge"], alone[edge]["charge"]
            assert abs(a - b) <= 1e-9 * abs(b), (k, edge, a, b)
    for edge in ("rise", "fall"):
        q = [r[edge]["charge"] for r in together]
        assert len({round(x * 1e18) for x in q}) == len(q), (edge, q)    # four points, four charges (aC)


def test_grouped_runs_take_charge_probes_of_one_pin_only(measured):
    """``_groups``: charge probes of one cell, corner, pin, output and side inputs go together, every
    other probe alone; a group mixing pins is refused."""
    from siloop.verify.libcheck import run
    m = measured["typ"]
    dut = _inv_dut(m)
    probes = next(p for p in m.plans if p.cell == "sl_mux2_1").probes
    todo = [("sl_mux2_1", dut, pr, str(k), None) for k, pr in enumerate(probes)]
    groups = run._groups(todo)
    assert sorted(it[3] for g in groups for it in g) == sorted(it[3] for it in todo)
    for g in groups:
        kinds = {it[2].kind for it in g}
        assert len(g) == 1 or (kinds == {"charge"} and len({it[2].args[:3] for it in g}) == 1), g
    charges = [pr for pr in probes if pr.kind == "charge"]
    pins = {pr.args[:3] for pr in charges}
    assert len([g for g in groups if g[0][2].kind == "charge"]) == len(pins) > 1
    mixed = [next(pr for pr in charges if pr.args[:3] == key) for key in list(pins)[:2]]
    with pytest.raises(SiloopError, match="share their pin"):
        run.simulate_charges(dut, mixed, Path("unused"))


def test_rerun_alters_only_what_the_deck_has(measured):
    """A rerun's drive must be a PWL of the deck and its load a load of the deck: else a one-line
    error, never a silent run of the unaltered circuit."""
    from siloop.verify.libcheck.spice import Deck, Rerun, pwl
    dut = _inv_dut(measured["typ"])
    deck = Deck("sl_inv_1", dut.netlist, list(dut.ports), "typ", 1.2, 25.0)
    deck.drives = {"A": pwl([(0, 0), (1e-10, 1.2)])}
    deck.loads = {"Y": 1e-15}
    text = deck.transient(2e-10, 1e-11, ["v(n_a)"], (Rerun(3e-10, 1e-11, {"A": pwl([(0, 1.2), (1e-10, 0)])}, {"Y": 2e-15}),))
    assert "alter @va[pwl] = [ 0.000000e+00 1.2 1.000000e-10 0 ]" in text and "alter cly = 2.000000e-15" in text
    assert "tran 1.0000e-11 3.000000e-10 0 1.0000e-11" in text and "wrdata waves_1.txt v(n_a)" in text
    deck.drives["B"] = "DC 0"
    for bad, why in (({"B": pwl([(0, 0)])}, "no PWL drive"), ({"C": pwl([(0, 0)])}, "no PWL drive")):
        with pytest.raises(SiloopError, match=why):
            deck.transient(2e-10, 1e-11, ["v(n_a)"], (Rerun(3e-10, 1e-11, bad),))
    with pytest.raises(SiloopError, match="no load"):
        deck.transient(2e-10, 1e-11, ["v(n_a)"], (Rerun(3e-10, 1e-11, {}, {"A": 1e-15}),))
