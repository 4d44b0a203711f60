"""The Verilog specify delays against the Liberty they come from, on every path, rise and fall,
judged by tests/specifyref.py (the Liberty bench's reader and planner; nothing shared with
`siloop.views.specify` or `siloop.views.verilog`, which write them).

- the committed lib/siloop.v beside lib/siloop_typ.lib: every path the cell specs imply;
- the shared case c-specify-worst (read from ../shared/cases): each of its four Liberty files
  through the writer (`verilog(spec, liberty)`), its (E => Z) delay the case's, and through the
  reference;
- planted Liberty files of our own: one arc with three timing groups, the greatest rise and the
  greatest fall at each of the three places (nine files, so the greatest is first, middle and
  last on each side and never in a fixed place), through the writer and the reference;
- the writer refuses a delay group with no cell_fall table and a table too small for the point;
- how the Liberty is read, through the writer and the reference: the same delays stated in ps,
  10 ps, 100 ps, ns and with no time_unit give the same ns, and a time_unit it cannot read is
  refused; a related_pin list and a pin group naming two pins are an arc of each pair; a cell
  stated twice is refused; an edge group on a level path, and a clock arc group other than
  rising_edge, are refused by the writer; a cell missing one arc writes that path at unit delay,
  names it, and fails the judge; a file rewritten under the same name and time is read again;
- the judge fails on one path's rise or fall just past the written precision on each side (and
  passes it just inside), a path dropped or added, a clock edge changed, an unparsed line, a
  Liberty group without a table, and a missing module;
- ten deliberate test bugs (tests/cases/specify_faults/*.patch), each applied to a copy of
  src/siloop, regenerate the library Verilog from the typ Liberty: the judge names the paths the
  bug changes, and where the bug is in reading the groups or the point the shared case disagrees.
"""

from __future__ import annotations

import copy
import json
import os
import re
from itertools import product
from pathlib import Path

import pytest

from siloop.build import LIB_DIR
from siloop.cells import catalogue
from siloop.errors import SiloopError
from siloop.verify.libcheck.spec import ours
from siloop.views.specify import delays
from siloop.views.verilog import library_verilog, verilog

import specifyref
import srccopy

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "cases" / "specify_faults"
TYP = LIB_DIR / "siloop_typ.lib"
SHARED = "c-specify-worst"


@pytest.fixture(scope="module")
def duties():
    return ours()


@pytest.fixture(scope="module")
def typ_text() -> str:
    return TYP.read_text()


def _paths_of(module_text: str, cell: str) -> dict:
    return specifyref.specify_paths(module_text)[cell]


# --- the committed files ---------------------------------------------------------------------

def test_committed_specify_is_the_typ_liberty_on_every_path(duties, typ_text):
    problems = specifyref.judge((LIB_DIR / "siloop.v").read_text(), typ_text, duties)
    assert not problems, "\n".join(problems)
    plan = specifyref.planned(duties)
    # what the judgement covered: every kind of path the catalogue has, with its multi-group arcs
    groups = specifyref.liberty_groups(typ_text)
    assert sum(map(len, plan.values())) >= 40
    assert {e for p in plan.values() for e in p.values()} == {"", "posedge"}
    assert sum(len(g) > 1 for arcs in groups.values() for g in arcs.values()) >= 10


def test_the_writer_regenerates_the_committed_verilog():
    """lib/siloop.v is what the writer makes now from lib/siloop_typ.lib (no stale file judged)."""
    assert library_verilog(list(catalogue().values())) == (LIB_DIR / "siloop.v").read_text()


# --- the shared case ---------------------------------------------------------------------------

def _shared_cases(shared_case) -> list[tuple[Path, dict]]:
    folder = shared_case(SHARED)
    cases = json.loads((folder / "expected.json").read_text())["cases"]
    assert len(cases) == 4
    return [(folder / c["liberty"], c) for c in cases]


def test_shared_case_through_the_writer(shared_case):
    for lib, case in _shared_cases(shared_case):
        cell, arc, want = case["cell"], tuple(case["arc"]), case["expected_ns"]
        _, rise, fall = _paths_of(verilog(catalogue()[cell], lib), cell)[arc]
        assert (rise, fall) == pytest.approx((want["rise"], want["fall"]), abs=specifyref.WRITTEN), lib.name
        assert delays(cell, lib)[arc] == pytest.approx((want["rise"], want["fall"]), abs=1e-12), lib.name


def test_shared_case_through_the_reference(shared_case):
    """The reference gets the case's answers too (its greatest is not the least or the first)."""
    for lib, case in _shared_cases(shared_case):
        groups = specifyref.liberty_groups(lib.read_text())[case["cell"]][tuple(case["arc"])]
        assert len(groups) == 2
        want = case["expected_ns"]
        assert specifyref.greatest(groups) == pytest.approx((want["rise"], want["fall"]), abs=1e-12), lib.name


# --- planted Liberty files: the greatest at every place ---------------------------------------

def _table(kind: str, value: float, one_point: bool = False) -> str:
    """A cell_rise / cell_fall table holding ``value`` at the point (second slew, second load), or
    a 1 x 1 table of it."""
    if one_point:
        index, values = '("0.0186");\n          index_2 ("0.001")', f'("{value}")'
    else:
        index, values = '("0.0186, 0.0966");\n          index_2 ("0.001, 0.0234")', f'("0.01, 0.02", "0.03, {value}")'
    return (f"        {kind} (delay_template) {{\n          index_1 {index};\n"
            f"          values {values};\n        }}\n")


def _liberty(cell: str, pins: dict[str, str], arcs: dict[tuple[str, str], list[tuple[str, float, float]]],
             drop: str | None = None, one_point: bool = False, time_unit: str | None = "1ns") -> str:
    """A one-cell Liberty: ``pins`` {pin: direction}, ``arcs`` {(related, pin): [(timing_type,
    rise, fall) at the point, one per group]} (a related or a pin may be a list: "A0 A1", "X, Y");
    ``drop`` leaves that table kind out of every group; ``one_point`` writes 1 x 1 tables;
    ``time_unit`` is written as given (None: no time_unit line), the values as given."""
    body = []
    for pin, direction in pins.items():
        body.append(f"    pin ({pin}) {{\n      direction : {direction};\n")
        for (rel, p), groups in arcs.items():
            if p != pin:
                continue
            for ttype, rise, fall in groups:
                body.append(f'      timing () {{\n        related_pin : "{rel}";\n        timing_type : {ttype};\n')
                for kind, v in (("cell_rise", rise), ("cell_fall", fall)):
                    if kind == drop:
                        continue
                    body.append(_table(kind, v, one_point))
                body.append("      }\n")
        body.append("    }\n")
    unit = "" if time_unit is None else f'  time_unit : "{time_unit}";\n'
    return ("library (planted) {\n  delay_model : table_lookup;\n" + unit +
            "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.0186, 0.0966\");\n"
            "    index_2 (\"0.001, 0.0234\");\n  }\n"
            f"  cell ({cell}) {{\n" + "".join(body) + "  }\n}\n")


MUX_PINS = {"A0": "input", "A1": "input", "S": "input", "X": "output"}
LEAST, MIDDLE, GREATEST = 0.120, 0.205, 0.310


def _three(place: int, offset: float) -> list[float]:
    """Three values, the greatest at ``place``; the least and the middle in turn after it."""
    vals = [LEAST + offset, MIDDLE + offset]
    vals.insert(place, GREATEST + offset)
    return vals


@pytest.mark.parametrize("rise_at,fall_at", list(product(range(3), repeat=2)))
def test_greatest_over_three_groups_at_every_place(tmp_path, rise_at, fall_at):
    rises, falls = _three(rise_at, 0.0), _three(fall_at, 0.011)
    arcs = {("A0", "X"): [("combinational", 0.15, 0.16)], ("A1", "X"): [("combinational", 0.17, 0.18)],
            ("S", "X"): [("combinational", r, f) for r, f in zip(rises, falls)]}
    lib = tmp_path / "planted.lib"
    lib.write_text(_liberty("sl_mux2_1", MUX_PINS, arcs))
    want = (GREATEST, GREATEST + 0.011)
    assert delays("sl_mux2_1", lib)[("S", "X")] == pytest.approx(want, abs=1e-12)
    paths = _paths_of(verilog(catalogue()["sl_mux2_1"], lib), "sl_mux2_1")
    assert paths[("S", "X")][1:] == pytest.approx(want, abs=specifyref.WRITTEN)
    assert paths[("A0", "X")][1:] == pytest.approx((0.15, 0.16), abs=specifyref.WRITTEN)
    groups = specifyref.liberty_groups(lib.read_text())["sl_mux2_1"][("S", "X")]
    assert specifyref.greatest(groups) == pytest.approx(want, abs=1e-12)


def test_a_clock_arc_and_its_constraints(tmp_path):
    """A flip-flop's rising_edge arc is the clock path; its setup and hold groups are not delays."""
    pins = {"D": "input", "CLK": "input", "Q": "output"}
    arcs = {("CLK", "Q"): [("rising_edge", 0.222, 0.295)],
            ("CLK", "D"): [("setup_rising", 0.9, 0.9), ("hold_rising", 0.8, 0.8)]}
    lib = tmp_path / "ff.lib"
    lib.write_text(_liberty("sl_dff_1", pins, arcs))
    assert delays("sl_dff_1", lib) == {("CLK", "Q"): pytest.approx((0.222, 0.295), abs=1e-12)}
    assert _paths_of(verilog(catalogue()["sl_dff_1"], lib), "sl_dff_1") == \
        {("CLK", "Q"): ("posedge", pytest.approx(0.222, abs=1e-9), pytest.approx(0.295, abs=1e-9))}


@pytest.mark.parametrize("garble", ["no_cell_fall", "one_by_one"])
def test_the_writer_refuses_a_group_it_cannot_read(tmp_path, garble):
    arcs = {("A", "X"): [("combinational", 0.1, 0.2)]}
    lib = tmp_path / "bad.lib"
    lib.write_text(_liberty("sl_buf_2", {"A": "input", "X": "output"}, arcs,
                            drop="cell_fall" if garble == "no_cell_fall" else None,
                            one_point=garble == "one_by_one"))
    with pytest.raises(SiloopError, match="sl_buf_2 A => X"):
        delays("sl_buf_2", lib)


# --- how the Liberty is read: its time unit, pin lists, a cell twice, an arc's timing type ---------

MUX_ARCS = {("A0", "X"): [("combinational", 0.15, 0.16)], ("A1", "X"): [("combinational", 0.17, 0.18)],
            ("S", "X"): [("combinational", 0.31, 0.205), ("combinational", 0.12, 0.321)]}
MUX_NS = {("A0", "X"): (0.15, 0.16), ("A1", "X"): (0.17, 0.18), ("S", "X"): (0.31, 0.321)}


def _scaled(arcs: dict, per_unit_ns: float) -> dict:
    return {k: [(t, r / per_unit_ns, f / per_unit_ns) for t, r, f in g] for k, g in arcs.items()}


def _near(want: dict, tol: float) -> dict:
    """``want`` {path: (rise, fall)} to compare within ``tol``."""
    return {k: pytest.approx(v, abs=tol) for k, v in want.items()}


def _reference(lib: Path, cell: str) -> dict:
    """{path: (greatest rise, greatest fall)} of ``cell`` by the reference."""
    return {k: specifyref.greatest(g) for k, g in specifyref.liberty_groups(lib.read_text())[cell].items()}


@pytest.mark.parametrize("unit,per_unit_ns", [("1ps", 0.001), ("10ps", 0.01), ("100ps", 0.1), ("1ns", 1.0),
                                              (None, 1.0)])
def test_values_are_read_in_the_liberty_time_unit(tmp_path, unit, per_unit_ns):
    """The same delays stated in ps, 10 ps, 100 ps, ns or no unit (Liberty's 1ns) give the same ns,
    in the writer and in the reference; a writer reading the numbers as ns would be 10x to 1000x off."""
    lib = tmp_path / "unit.lib"
    lib.write_text(_liberty("sl_mux2_1", MUX_PINS, _scaled(MUX_ARCS, per_unit_ns), time_unit=unit))
    assert delays("sl_mux2_1", lib) == _near(MUX_NS, 1e-9)
    paths = _paths_of(verilog(catalogue()["sl_mux2_1"], lib), "sl_mux2_1")
    assert {k: v[1:] for k, v in paths.items()} == _near(MUX_NS, specifyref.WRITTEN)
    assert _reference(lib, "sl_mux2_1") == _near(MUX_NS, 1e-9)


@pytest.mark.parametrize("unit", ["2ns", "1 furlong", "1e-9", "ns"])
def test_a_time_unit_it_cannot_read_is_refused(tmp_path, unit):
    lib = tmp_path / "unit.lib"
    lib.write_text(_liberty("sl_mux2_1", MUX_PINS, MUX_ARCS, time_unit=unit))
    with pytest.raises(SiloopError, match="time_unit"):
        delays("sl_mux2_1", lib)
    with pytest.raises(ValueError, match="time_unit"):
        specifyref.liberty_groups(lib.read_text())


def test_a_related_pin_list_is_an_arc_of_each_pin(tmp_path):
    """related_pin "A0 A1": the group is the arc A0 => X and the arc A1 => X."""
    arcs = {("A0 A1", "X"): [("combinational", 0.15, 0.16)], ("A1", "X"): [("combinational", 0.17, 0.11)],
            ("S", "X"): [("combinational", 0.31, 0.321)]}
    lib = tmp_path / "list.lib"
    lib.write_text(_liberty("sl_mux2_1", MUX_PINS, arcs))
    want = {("A0", "X"): (0.15, 0.16), ("A1", "X"): (0.17, 0.16), ("S", "X"): (0.31, 0.321)}
    assert delays("sl_mux2_1", lib) == _near(want, 1e-12)
    assert _reference(lib, "sl_mux2_1") == _near(want, 1e-12)


def test_a_pin_group_naming_several_pins_is_an_arc_of_each(tmp_path):
    pins = {"A": "input", "X, Y": "output"}
    lib = tmp_path / "pins.lib"
    lib.write_text(_liberty("planted_two", pins, {("A", "X, Y"): [("combinational", 0.13, 0.14)]}))
    want = {("A", "X"): (0.13, 0.14), ("A", "Y"): (0.13, 0.14)}
    assert delays("planted_two", lib) == _near(want, 1e-12)
    assert _reference(lib, "planted_two") == _near(want, 1e-12)


def test_a_cell_stated_twice_is_refused(tmp_path):
    one = _liberty("sl_mux2_1", MUX_PINS, MUX_ARCS)
    cell = one[one.index("  cell (sl_mux2_1)"):one.rindex("}")]
    lib = tmp_path / "twice.lib"
    lib.write_text(one[:one.rindex("}")] + cell + "}\n")
    with pytest.raises(SiloopError, match="sl_mux2_1 is stated twice"):
        delays("sl_mux2_1", lib)
    with pytest.raises(ValueError, match="stated twice"):
        specifyref.liberty_groups(lib.read_text())


@pytest.mark.parametrize("cell,path,ttype", [("sl_mux2_1", ("S", "X"), "rising_edge"),
                                             ("sl_mux2_1", ("A0", "X"), "falling_edge"),
                                             ("sl_dff_1", ("CLK", "Q"), "falling_edge"),
                                             ("sl_dff_1", ("CLK", "Q"), "combinational")])
def test_a_timing_type_unlike_the_written_path_is_refused(tmp_path, cell, path, ttype):
    """A level path over an edge group, or a posedge clock path over anything but rising_edge, would
    write the Liberty's numbers under another event: the writer refuses it, naming the path."""
    pins = MUX_PINS if cell == "sl_mux2_1" else {"D": "input", "CLK": "input", "Q": "output"}
    arcs = copy.deepcopy(MUX_ARCS) if cell == "sl_mux2_1" else {("CLK", "Q"): [("rising_edge", 0.222, 0.295)]}
    arcs[path] = arcs[path] + [(ttype, 0.1, 0.1)]
    lib = tmp_path / "edge.lib"
    lib.write_text(_liberty(cell, pins, arcs))
    with pytest.raises(SiloopError, match=rf"{cell} \({path[0]} => {path[1]}\) has {ttype} timing"):
        verilog(catalogue()[cell], lib)


def test_a_cell_missing_one_arc_says_so_and_fails_the_judge(tmp_path, duties):
    """The Liberty states sl_mux2_1 without A1 => X: that path alone carries unit delays, the module
    says which, and the judge names it."""
    arcs = {k: v for k, v in MUX_ARCS.items() if k != ("A1", "X")}
    lib = tmp_path / "partial.lib"
    lib.write_text(_liberty("sl_mux2_1", MUX_PINS, arcs))
    text = verilog(catalogue()["sl_mux2_1"], lib)
    assert "unit delays where it has no arc: A1 => X\n" in text
    paths = _paths_of(text, "sl_mux2_1")
    assert paths[("A1", "X")][1:] == (1.0, 1.0)
    assert paths[("S", "X")][1:] == pytest.approx(MUX_NS[("S", "X")], abs=specifyref.WRITTEN)
    problems = specifyref.judge(text, lib.read_text(), {"sl_mux2_1": duties["sl_mux2_1"]})
    assert problems == ["sl_mux2_1 (A1 => X): no delay group in the Liberty"]


def test_a_rewritten_liberty_is_read_again_whatever_its_time(tmp_path):
    """The parse is cached by the file's text: the same name and modification time with other
    contents give the new delays."""
    lib = tmp_path / "same.lib"
    lib.write_text(_liberty("sl_mux2_1", MUX_PINS, MUX_ARCS))
    stamp = lib.stat()
    assert delays("sl_mux2_1", lib)[("S", "X")] == pytest.approx((0.31, 0.321), abs=1e-12)
    lib.write_text(_liberty("sl_mux2_1", MUX_PINS, {**MUX_ARCS, ("S", "X"): [("combinational", 0.41, 0.421)]}))
    os.utime(lib, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert lib.stat().st_mtime_ns == stamp.st_mtime_ns
    assert delays("sl_mux2_1", lib)[("S", "X")] == pytest.approx((0.41, 0.421), abs=1e-12)


# --- the judge can fail --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def exact(duties, typ_text) -> dict[str, dict]:
    """{cell: {path: (edge, rise, fall)}}: the Liberty's exact greatest values, by the reference
    (tests edit a deep copy)."""
    groups = specifyref.liberty_groups(typ_text)
    return {c: {k: (e, *specifyref.greatest(groups[c][k])) for k, e in plan.items()}
            for c, plan in specifyref.planned(duties).items()}


def _verilog_of(written: dict) -> str:
    """A Verilog text holding only specify blocks, values to 6 decimals."""
    out = []
    for cell, paths in written.items():
        out.append(f"module {cell} ();\n  specify")
        for (i, o), (edge, r, f) in paths.items():
            head = f"({edge} {i} => ({o} +: D))" if edge else f"({i} => {o})"
            out.append(f"    {head} = ({r:.6f}, {f:.6f});")
        out += ["  endspecify", "endmodule"]
    return "\n".join(out) + "\n"


def test_the_judge_passes_the_exact_values(duties, typ_text, exact):
    assert specifyref.judge(_verilog_of(exact), typ_text, duties) == []


@pytest.mark.parametrize("side,sign,step,caught", [
    (1, +1, 0.0006, True), (1, -1, 0.0006, True), (2, +1, 0.0006, True), (2, -1, 0.0006, True),
    (1, +1, 0.0004, False), (1, -1, 0.0004, False), (2, +1, 0.0004, False), (2, -1, 0.0004, False)])
@pytest.mark.parametrize("cell,path", [("sl_mux2_1", ("S", "X")), ("sl_ebuf_4", ("E", "Z")),
                                        ("sl_dff_1", ("CLK", "Q")), ("sl_nor2_1", ("B", "Y"))])
def test_one_value_past_the_written_precision(duties, typ_text, exact, side, sign, step, caught, cell, path):
    """One path of one cell moved just past (0.6 ps) or just inside (0.4 ps) half the last
    written digit, up or down, on rise or fall; every other path exact."""
    written = copy.deepcopy(exact)
    v = list(written[cell][path])
    v[side] += sign * step
    written[cell][path] = tuple(v)
    found = specifyref.judge(_verilog_of(written), typ_text, duties)
    label = f"{cell} ({path[0]} => {path[1]}) {('rise', 'fall')[side - 1]}"
    assert found == ([f for f in found if f.startswith(label)] if caught else []), found
    assert bool(found) is caught


def _judged(duties, typ_text, exact, edit) -> list[str]:
    """The judgement of the exact values with one edit made to a copy of them."""
    written = copy.deepcopy(exact)
    edit(written)
    return specifyref.judge(_verilog_of(written), typ_text, duties)


def test_the_judge_names_each_broken_term(duties, typ_text, exact):
    def swap(w):
        e, r, f = w["sl_and2_1"][("A", "X")]
        assert abs(r - f) > specifyref.WRITTEN
        w["sl_and2_1"][("A", "X")] = (e, f, r)

    assert _judged(duties, typ_text, exact, lambda w: w["sl_ebuf_2"].pop(("E", "Z"))) == \
        ["sl_ebuf_2 (E => Z): not in the specify block"]
    assert _judged(duties, typ_text, exact, lambda w: w["sl_inv_1"].update({("B", "Y"): ("", 0.1, 0.1)})) == \
        ["sl_inv_1 (B => Y): not a path of the spec (Verilog)"]
    assert _judged(duties, typ_text, exact, lambda w: w.pop("sl_mux4_1")) == ["sl_mux4_1: no module"]
    assert _judged(duties, typ_text, exact, lambda w: w["sl_dff_2"].update(
        {("CLK", "Q"): ("negedge", *w["sl_dff_2"][("CLK", "Q")][1:])})) == \
        ["sl_dff_2 (CLK => Q): written with edge 'negedge', the spec's is 'posedge'"]
    assert [f.split(":")[0] for f in _judged(duties, typ_text, exact, swap)] == \
        ["sl_and2_1 (A => X) rise", "sl_and2_1 (A => X) fall"]


def test_the_judge_fails_on_garbled_inputs(duties, typ_text, exact):
    good = _verilog_of(exact)
    found = specifyref.judge(good.replace("(S => X) =", "(S => X) :=", 1), typ_text, duties)
    assert len(found) == 1 and found[0].startswith("unreadable: sl_mux2_1: unparsed specify line '(S => X) :="), found
    line = re.search(r"^    \(A => Y\) = .*$", good, re.M).group(0)
    assert specifyref.judge(good.replace(line, line + "\n" + line, 1), typ_text, duties) == \
        ["unreadable: sl_inv_1: path A => Y written twice"]
    no_fall = re.sub(r"cell_fall \(delay_template\) \{.*?\n        \}\n", "", typ_text, count=1, flags=re.S)
    assert no_fall != typ_text
    assert specifyref.judge(good, no_fall, duties)[0].startswith("unreadable:")
    assert specifyref.judge(good, "", duties)[0].startswith("unreadable:")
    assert specifyref.judge("", typ_text, duties) == \
        [f"{c}: no module" for c in specifyref.planned(duties)]


# --- deliberate test bugs in a copy of the writer ------------------------------------------------

_GENERATE = """
import json
from pathlib import Path
from siloop.cells import catalogue
from siloop.views.verilog import library_verilog, verilog
from siloop.errors import SiloopError
cat = catalogue()
out = {"lib": library_verilog(list(cat.values()), Path(sys.argv[2])), "cases": {}}
for lib, cell in json.loads(sys.argv[3]):
    try:
        out["cases"][lib] = verilog(cat[cell], Path(lib))
    except SiloopError as e:          # the writer refuses the case: a disagreement, named
        out["cases"][lib] = f"refused: {e}"
print(json.dumps(out))
"""

# Each planted bug: the side it changes, the paths the judge must name on the committed typ
# Liberty ("multi": every arc whose groups differ on that side by more than the written precision;
# "tristate" / "clock": every such path of those cells; "all": every path; "any": at least one),
# and whether the shared case must disagree.
PLANTED = {
    "fall_least": ("fall", "multi", True),
    "rise_least": ("rise", "multi", True),
    "worst_is_least": ("any", "multi", True),
    "first_group": ("any", "any", True),
    "last_group": ("any", "any", True),
    "rise_fall_swapped": ("any", "any", True),
    "first_point": ("any", "all", True),
    "next_load": ("any", "all", True),
    "enable_paths_dropped": ("missing", "tristate", True),
    "clock_path_unit": ("any", "clock", False),
}


def _generate(tmp_path: Path, patch: Path | None, libs: list[tuple[Path, dict]]) -> dict:
    src = srccopy.copy_with(tmp_path, patch)
    p = srccopy.run_from(src, _GENERATE, str(TYP), json.dumps([[str(lib), c["cell"]] for lib, c in libs]))
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def _case_disagrees(out: dict, libs: list[tuple[Path, dict]]) -> list[str]:
    bad = []
    for lib, case in libs:
        text = out["cases"][str(lib)]
        if text.startswith("refused: "):
            bad.append(f"{lib.name}: {text}")
            continue
        got = specifyref.specify_paths(text).get(case["cell"], {}).get(tuple(case["arc"]))
        want = (case["expected_ns"]["rise"], case["expected_ns"]["fall"])
        if got is None or any(abs(g - w) > specifyref.WRITTEN for g, w in zip(got[1:], want)):
            bad.append(f"{lib.name}: {got}")
    return bad


def test_every_fault_patch_is_planted():
    assert sorted(p.stem for p in FAULTS.glob("*.patch")) == sorted(PLANTED)
    for p in FAULTS.glob("*.patch"):
        assert p.read_text().startswith("A deliberate test bug"), p.name


def test_unpatched_copy_passes(tmp_path, duties, typ_text, shared_case):
    """The twin of the planted bugs: the same copy, no patch, nothing found."""
    libs = _shared_cases(shared_case)
    out = _generate(tmp_path, None, libs)
    assert specifyref.judge(out["lib"], typ_text, duties) == []
    assert _case_disagrees(out, libs) == []


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_is_caught(tmp_path, duties, typ_text, shared_case, fault):
    side, where, in_case = PLANTED[fault]
    libs = _shared_cases(shared_case)
    out = _generate(tmp_path, FAULTS / f"{fault}.patch", libs)
    found = specifyref.judge(out["lib"], typ_text, duties)
    assert found, fault
    named = {re.match(r"\S+ \(\w+ => \w+\)|\S+", f).group(0) for f in found}     # "cell (in => out)"
    groups = specifyref.liberty_groups(typ_text)
    if where == "multi":
        sides = (1, 2) if side == "any" else ((1,) if side == "rise" else (2,))
        want = {f"{c} ({k[0]} => {k[1]})" for c, arcs in groups.items() for k, g in arcs.items()
                if any(max(x[s] for x in g) - min(x[s] for x in g) > specifyref.WRITTEN for s in sides)}
        assert named == want, found
        assert len(want) >= 5
        if side != "any":
            assert all(f.split(":")[0].endswith(side) for f in found), found
    elif where == "tristate":
        assert named == {f"{c} (E => Z)" for c in catalogue() if catalogue()[c].kind == "tristate"}, found
    elif where == "clock":
        assert named == {f"{c} (CLK => Q)" for c in catalogue() if catalogue()[c].kind == "seq"}, found
    elif where == "all":
        assert len(named) == sum(map(len, specifyref.planned(duties).values())), found
    if in_case:
        assert _case_disagrees(out, libs), fault
    else:
        assert _case_disagrees(out, libs) == [], fault
