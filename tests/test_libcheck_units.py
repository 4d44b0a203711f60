"""siloop.verify.libcheck's pure pieces, without ngspice or a kit tool.

The Liberty reader (values, spans, tables, garbled texts, the committed lib/siloop_typ.lib and a
one-cell library cut from it), the Boolean expressions, the waveform measures, the judge's limits
(every kind just past / just inside on both sides, the 20 ps, 1 pA x VDD and 0.25 fJ floors), the
side inputs of an arc, the DC unateness and the report's worst error per entry type; a
flip-flop's pin entries (issue 20) on a hand-written Liberty (tests/cases/libcheck/ff_pins.lib):
planned from the flip-flop, not from the file, judged at the slew measured, a missing or
duplicated group, a garbled table, a moved index and a non-zero where Q's arc carries the energy
each a failed row; the clock pulse's shape, the least good pulse width of both data values with
the push-out criterion, the Liberty damages to those entries.
"""

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from siloop.errors import SiloopError
from siloop.paths import LIB_DIR
from siloop.verify.libcheck import judge, liberty, logic, plan, report, waves
from siloop.verify.libcheck.judge import LIMITS, Row
from siloop.verify.libcheck.setup import Conventions
from siloop.verify.libcheck.spec import Duty, ours

TYP = LIB_DIR / "siloop_typ.lib"

TINY = r"""/* a hand-written library */
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  /* a comment
     over two lines */
  cell (c1) {
    area : 2.5;
    pin (A) { direction : input; capacitance : 0.0031; }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (t2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2, 3");
          values ( \
            "1.0, 2.0, 3.0", \
            "4.0, 5.0, 6.0" \
          );
        }
        cell_fall (scalar) { values ("7.5"); }
        fall_transition (t2x3) { index_1 ("0.1, 0.2"); index_2 ("1, 2, 3"); values ("1, 2, 3, 4, 5, 6"); }
        rise_transition (t2x3) { index_1 ("0.1, 0.2"); index_2 ("1, 2, 3"); values ("1, 2, 3", "4, 5"); }
      }
    }
  }
}
"""


def _line(text: str, needle: str) -> int:
    return text[:text.index(needle)].count("\n") + 1


@pytest.fixture(scope="module")
def tiny():
    return liberty.parse(TINY)


@pytest.fixture(scope="module")
def typ():
    text = TYP.read_text()
    return text, liberty.parse(text)


# --- liberty ---------------------------------------------------------------------------------

def test_attributes_and_groups_keep_their_text(tiny):
    """Quotes are taken off a value, its span holds the text as written (quotes included), a
    complex attribute keeps its list, line numbers count the two-line comment, and a group's
    span covers ``cell (c1) { ... }`` exactly."""
    assert (tiny.kind, tiny.name) == ("library", "tiny")
    tu = tiny.attr("time_unit")
    assert tu.values == ["1ns"] and TINY[slice(*tu.span)] == '"1ns"' and tu.line == 3
    cl = tiny.attr("capacitive_load_unit")
    assert cl.values == ["1", "pf"] and TINY[slice(*cl.span)] == "1, pf"
    cell = tiny.one("cell", "c1")
    assert cell.line == _line(TINY, "cell (c1)") == 7
    assert cell.number("area") == 2.5 and cell.attr("area").line == 8
    a = cell.one("pin", "A")
    assert a.value("direction") == "input" and TINY[slice(*a.attr("capacitance").span)] == "0.0031"
    f = cell.one("pin", "Y").attr("function")
    assert f.values == ["!A"] and TINY[slice(*f.span)] == '"!A"' and f.line == _line(TINY, "function")
    # a group's span runs from its name to its own closing brace, nothing more
    start = TINY.index("cell (c1)")
    end = TINY.rindex("  }\n}") + 3
    assert tiny.one("cell", "c1").span == (start, end)
    assert tiny.span == (TINY.index("library (tiny)"), TINY.rindex("}") + 1)


def test_continued_values_read_as_a_table(tiny):
    """``values ( "..", \\ newline ".." )`` reads as rows; its span is first row to last row."""
    g = tiny.one("cell").one("pin", "Y").one("timing")
    assert liberty.table(g.one("cell_rise")) == ([0.1, 0.2], [1.0, 2.0, 3.0], [[1, 2, 3], [4, 5, 6]])
    vals = g.one("cell_rise").attr("values")
    assert TINY[slice(*vals.span)] == '"1.0, 2.0, 3.0", \\\n            "4.0, 5.0, 6.0"'
    assert vals.line == _line(TINY, "values ( \\")
    assert liberty.table(g.one("cell_fall")) == ([0.0], [0.0], [[7.5]])
    assert liberty.table(g.one("fall_transition"))[2] == [[1, 2, 3], [4, 5, 6]]      # one flat row


def test_table_with_a_short_row_raises(tiny):
    """A row of the wrong length is an error naming the table's line, never a ragged table."""
    g = tiny.one("cell").one("pin", "Y").one("timing").one("rise_transition")
    with pytest.raises(SiloopError, match=rf"line {g.line}: rise_transition values are not 2 x 3"):
        liberty.table(g)
    with pytest.raises(SiloopError, match="not a row of numbers"):
        liberty.floats("0.1, x")


@pytest.mark.parametrize("text,where", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", r"line \d+"),                     # unclosed group
    ("library (x) {\n  area : 1;\n  /* never closed\n}\n", r"line 3: comment never closed"),
    ("library (x) {\n  area : 1;\n  ;\n}\n", r"line 3: expected a name, found ';'"),
    ("library (x) {\n  area 1 ;\n}\n", r"line 2: expected ':' or '\(' after area"),
    ("library (x) {\n  area : 1;\n  @\n}\n", r"line 3: cannot read"),
    ("library (x) {\n  area : ;\n}\n", r"line 2: attribute area has no value"),
    ("library (x) {\n  area : 1;\n}\ncell (y) { }\n", r"line 4: text after the library group")],
    ids=["unclosed-group", "unclosed-comment", "stray-semicolon", "stray-token", "stray-char", "no-value", "text-after"])
def test_garbled_liberty_raises_naming_the_line(text, where):
    """Each garbled text raises SiloopError naming the line where reading stopped."""
    with pytest.raises(SiloopError, match=rf"Liberty {where}"):
        liberty.parse(text)


def test_committed_typ_lib(typ):
    """All 26 cells are read, and sl_inv_1's pin A rise_capacitance is the file's number (found
    by a regex here, independently), its span being exactly that number's text."""
    text, lib = typ
    names = [c.name for c in lib.sub("cell")]
    assert len(names) == len(set(names)) == 26 and "sl_inv_1" in names
    m = re.compile(r"cell \(sl_inv_1\) \{.*?pin \(A\) \{.*?rise_capacitance : ([0-9.eE+-]+);", re.S).search(text)
    a = lib.one("cell", "sl_inv_1").one("pin", "A").attr("rise_capacitance")
    assert float(a.values[0]) == float(m.group(1))
    assert a.span == m.span(1)


def test_conventions_of_the_committed_lib(typ):
    """The units, thresholds and operating point of lib/siloop_typ.lib, in SI units."""
    c = Conventions.read(typ[1])
    assert (c.time, c.cap, c.leakage) == (1e-9, 1e-12, 1e-12)
    assert (c.delay_in, c.delay_out, c.slew_lo, c.slew_hi, c.derate) == (0.5, 0.5, 0.2, 0.8, 1.0)
    assert (c.vdd, c.temp) == (1.2, 25.0)


def test_one_cell_library(typ):
    """A one-cell library cut from the committed file holds exactly that cell, byte for byte,
    and the header (units, templates); a cell text given instead replaces it."""
    text, lib = typ
    one_text = liberty.cell_library(text, lib, "sl_inv_1")
    one = liberty.parse(one_text)
    assert [c.name for c in one.sub("cell")] == ["sl_inv_1"]
    assert one.value("time_unit") == "1ns" and one.attr("capacitive_load_unit").values == ["1", "pf"]
    assert [g.name for g in one.sub("lu_table_template")] == [g.name for g in lib.sub("lu_table_template")]
    assert {"delay_template", "constraint_template"} <= {g.name for g in one.sub("lu_table_template")}
    g, g1 = lib.one("cell", "sl_inv_1"), one.one("cell")
    assert one_text[slice(*g1.span)] == text[slice(*g.span)]
    swapped = liberty.parse(liberty.cell_library(text, lib, "sl_inv_1", "cell (other) { area : 3; }"))
    assert [(c.name, c.number("area")) for c in swapped.sub("cell")] == [("other", 3.0)]


def test_axes_and_kinds_of_the_committed_lib(typ):
    """A table's index values by its template's variable names; each cell's kind from its groups."""
    lib = typ[1]
    inv = lib.one("cell", "sl_inv_1")
    ax = plan.axes(lib, inv.one("pin", "Y").one("timing").one("cell_rise"))
    assert list(ax) == ["input_net_transition", "total_output_net_capacitance"]
    assert ax["input_net_transition"][0] == 0.0186 and ax["total_output_net_capacitance"][-1] == 0.3
    kinds = {c: plan.kind_of(lib.one("cell", c)) for c in ("sl_inv_1", "sl_ebuf_2", "sl_dff_1", "sl_tiehi", "sl_fill_1")}
    assert kinds == {"sl_inv_1": "combinational", "sl_ebuf_2": "tristate", "sl_dff_1": "flipflop",
                     "sl_tiehi": "constant", "sl_fill_1": "nopins"}


# --- the plan from the cell specs (issue 49) ---------------------------------------------------

WANT_ARCS = {
    "sl_inv_1": [("Y", "A", "combinational")],
    "sl_nor3_1": [("Y", p, "combinational") for p in "ABC"],
    "sl_and2_1": [("X", "A", "combinational"), ("X", "B", "combinational")],
    "sl_mux2_1": [("X", p, "combinational") for p in ("A0", "A1", "S")],
    "sl_mux4_1": [("X", p, "combinational") for p in ("A0", "A1", "A2", "A3", "S0", "S1")],
    "sl_ebuf_2": [("Z", "A", "combinational"), ("Z", "E", "three_state_enable"), ("Z", "E", "three_state_disable")],
    "sl_einv_4": [("Z", "A", "combinational"), ("Z", "E", "three_state_enable"), ("Z", "E", "three_state_disable")],
    "sl_dff_1": [("Q", "CLK", "rising_edge"), ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
                 ("CLK", "CLK", "min_pulse_width")],
    "sl_tiehi": [], "sl_fill_1": [], "sl_decap_4": []}


def test_duties_of_the_catalogue():
    """Each cell's kind, pins, functions and arcs from its CellSpec (the Verilog expressions read
    as Liberty ones), written out here for one cell of each family."""
    d = ours()
    assert set(d) == set(__import__("siloop.cells", fromlist=["catalogue"]).catalogue())
    assert {n: d[n].kind for n in ("sl_inv_1", "sl_ebuf_2", "sl_dff_1", "sl_tiehi", "sl_fill_1", "sl_decap_4")} == {
        "sl_inv_1": "combinational", "sl_ebuf_2": "tristate", "sl_dff_1": "flipflop", "sl_tiehi": "constant",
        "sl_fill_1": "nopins", "sl_decap_4": "nopins"}
    for cell, arcs in WANT_ARCS.items():
        assert d[cell].arcs() == arcs, cell
    assert d["sl_einv_2"].function_of("Z") == "!A" and d["sl_einv_2"].three_state_of("Z") == "!E"
    assert d["sl_tiehi"].function_of("L_HI") == "1" and d["sl_tielo"].function_of("L_LO") == "0"
    assert d["sl_mux2_1"].pins() == {"A0": "input", "A1": "input", "S": "input", "X": "output"}
    with pytest.raises(SiloopError, match="not a catalogue cell"):
        ours(["sl_nokit_1"])


def test_every_arc_of_the_spec_is_planned_at_both_ends(typ):
    """Every arc of every cell's spec with a delay table is simulated at the first and the last
    point of each of its groups (every ``when``); every input pin's capacitance is planned; the
    first arc planned is the one the Liberty damages edit (a select with a ``when``, a tristate's
    data arc, a flip-flop's clock arc)."""
    lib = typ[1]
    first = {"sl_mux2_1": ("X", "S"), "sl_mux4_1": ("X", "S0"), "sl_ebuf_2": ("Z", "A"), "sl_dff_1": ("Q", "CLK"),
             "sl_nor3_1": ("Y", "A"), "sl_and2_1": ("X", "A")}
    for name, duty in ours().items():
        cp = plan.plan_cell(lib, duty)
        delays = [c for c in cp.checks if c.entry == "cell_rise"]
        for out, rel, ttype in duty.arcs():
            if ttype in ("setup_rising", "hold_rising", "min_pulse_width"):
                got = {c.point for c in cp.checks if c.entry == "rise_constraint" and c.where[:4] == ("timing", out, rel, ttype)}
                assert {(0, 0), (3, 0) if ttype == "min_pulse_width" else (3, 3)} <= got, (name, out, rel, ttype, got)
                continue
            groups = {c.where[4] for c in delays if c.where[:4] == ("timing", out, rel, ttype)}
            assert groups, (name, out, rel, ttype)
            for w in groups:
                pts = {c.point for c in delays if c.where == ("timing", out, rel, ttype, w)}
                assert pts == {(0, 0), (6, 6)}, (name, out, rel, ttype, w, pts)
        caps = {c.where[1] for c in cp.checks if c.entry == "rise_capacitance"}
        assert caps == set(duty.inputs), (name, caps)
        if name in first:
            assert delays[0].where[1:3] == first[name], (name, delays[0].where)
    mux = plan.plan_cell(lib, ours(["sl_mux2_1"])["sl_mux2_1"])
    assert {c.where[4] for c in mux.checks if c.entry == "cell_rise" and c.where[2] == "S"} == {"A0 & !A1", "!A0 & A1"}


def _cut(text: str, lib, cell: str, find) -> str:
    """The one-cell library of ``cell`` with the groups ``find(cell group)`` returns left out."""
    g = lib.one("cell", cell)
    body = text[g.span[0]:g.span[1]]
    for sub in sorted(find(g), key=lambda x: x.span[0], reverse=True):
        a, b = sub.span[0] - g.span[0], sub.span[1] - g.span[0]
        body = body[:a] + body[b:]
    return liberty.cell_library(text, lib, cell, body)


def _timing_groups(pin, related, ttype=None):
    return lambda g: [t for t in g.one("pin", pin).sub("timing") if t.value("related_pin") == related
                      and (ttype is None or t.value("timing_type", "combinational") == ttype)]


def _spec_rows(text: str, cell: str):
    """The rows of ``cell`` planned from its spec over ``text`` (the file under test, as the
    bench plans it) and judged on it without measurements: {entry: row} of the spec rows, and all."""
    lib = liberty.parse(text)
    cp = plan.plan_cell(lib, ours([cell])[cell])
    rows = judge.judge(lib, [cp], {}, Conventions.read(lib))
    return {r.entry: r for r in rows if r.entry in ("kind", "pins", "arcs")}, rows, cp


@pytest.mark.parametrize("cell,find,missing", [
    ("sl_inv_1", _timing_groups("Y", "A"), "Y <- A combinational"),
    ("sl_nor3_1", _timing_groups("Y", "C"), "Y <- C combinational"),
    ("sl_mux2_1", _timing_groups("X", "S"), "X <- S combinational"),
    ("sl_ebuf_2", _timing_groups("Z", "E", "three_state_enable"), "Z <- E three_state_enable"),
    ("sl_einv_2", _timing_groups("Z", "E", "three_state_disable"), "Z <- E three_state_disable"),
    ("sl_dff_1", _timing_groups("Q", "CLK"), "Q <- CLK rising_edge"),
    ("sl_dff_1", _timing_groups("D", "CLK", "setup_rising"), "D <- CLK setup_rising"),
    ("sl_dff_2", _timing_groups("D", "CLK", "hold_rising"), "D <- CLK hold_rising"),
    ("sl_dff_1", _timing_groups("CLK", "CLK"), "CLK <- CLK min_pulse_width")],
    ids=["inv-A", "nor3-C", "mux2-S", "ebuf-enable", "einv-disable", "dff-clock", "dff-setup", "dff-hold", "dff-pulse"])
def test_a_missing_arc_is_a_failed_row(typ, cell, find, missing):
    """One arc of the spec left out of the file the bench plans from: the ``arcs`` row fails naming
    it (on the intact file it passes), any row planned on it fails (a flip-flop's pulse widths are
    planned on the clock's axes), and the kind and pins rows stand."""
    text, lib = typ
    whole, _, _ = _spec_rows(liberty.cell_library(text, lib, cell), cell)
    assert all(r.ok for r in whole.values()), whole
    spec, rows, cp = _spec_rows(_cut(text, lib, cell, find), cell)
    assert not spec["arcs"].ok and spec["arcs"].why == f"missing: {missing}", spec["arcs"]
    assert spec["pins"].ok
    assert spec["kind"].ok == (cell != "sl_inv_1"), spec["kind"]    # an inverter without its arc reads as a tie
    of_arc = [r for r in rows if r.where.startswith(missing)]
    assert all(not r.ok and "0 timing groups" in r.why for r in of_arc), of_arc    # a pulse width's rows


def test_every_removed_pulse_or_setup_axis_fails_the_ff_pin_rows(typ):
    """A flip-flop without its setup group has no clock axes for its pin energies and pulse widths:
    they are planned all the same (as many rows), and each fails as not measured."""
    text, lib = typ
    _, whole, _ = _spec_rows(liberty.cell_library(text, lib, "sl_dff_1"), "sl_dff_1")
    _, rows, _ = _spec_rows(_cut(text, lib, "sl_dff_1", _timing_groups("D", "CLK", "setup_rising")), "sl_dff_1")
    pin = lambda rs: [r for r in rs if r.where.startswith(("internal_power CLK when", "internal_power D when"))
                      or "min_pulse_width" in r.where]
    assert len(pin(rows)) == len(pin(whole)) == 26
    assert all(not r.ok and "not measured" in r.why for r in pin(rows)), [r for r in pin(rows) if "not measured" not in r.why]


def test_an_arc_outside_the_spec_fails(typ):
    """A timing group the spec has no arc for (an inverter's Y <- A copied as Y <- B): the arcs row
    fails naming it."""
    text, lib = typ
    g = lib.one("cell", "sl_inv_1")
    t = g.one("pin", "Y").one("timing")
    extra = text[t.span[0]:t.span[1]].replace('related_pin : "A"', 'related_pin : "B"')
    assert extra != text[t.span[0]:t.span[1]]
    body = text[g.span[0]:t.span[1]] + "\n" + extra + text[t.span[1]:g.span[1]]
    spec, _, _ = _spec_rows(liberty.cell_library(text, lib, "sl_inv_1", body), "sl_inv_1")
    assert not spec["arcs"].ok and spec["arcs"].why == "not in the spec: Y <- B combinational"


@pytest.mark.parametrize("cell,edit,entry", [
    ("sl_ebuf_2", ("three_state : \"!E\";", ""), "kind"),           # a tristate without its three_state
    ("sl_dff_1", None, "kind"),                                     # a flip-flop without its ff group
    ("sl_nor2_1", ('pin (B) {', 'pin (BB) {'), "pins"),             # a pin renamed
    ("sl_inv_1", ('direction : "input";', 'direction : "output";'), "pins")])   # a direction changed
def test_kind_and_pins_rows_hold_the_file_to_the_spec(typ, cell, edit, entry):
    text, lib = typ
    one = liberty.cell_library(text, lib, cell)
    if edit is None:
        ff = liberty.parse(one).one("cell").one("ff")
        one = one[:ff.span[0]] + one[ff.span[1]:]
    else:
        assert one.count(edit[0]) >= 1, edit
        one = one.replace(edit[0], edit[1], 1)
    spec, _, _ = _spec_rows(one, cell)
    assert not spec[entry].ok and all(r.ok for e, r in spec.items() if e != entry and e != "arcs"), spec


def test_a_missing_leakage_state_is_a_failed_row(typ):
    """sl_mux2_1 without its leakage group of A0&!A1&S: that state is still planned (every input
    state of the spec) and its row fails naming it; the seven others are found."""
    text, lib = typ
    find = lambda g: [x for x in g.sub("leakage_power") if x.value("when") == "A0&!A1&S"]
    _, rows, cp = _spec_rows(_cut(text, lib, "sl_mux2_1", find), "sl_mux2_1")
    leak = [r for r in rows if r.entry == "leakage_power"]
    assert len(leak) == 8 and len([c for c in cp.checks if c.entry == "leakage_power"]) == 8
    lost = [r for r in leak if "0 leakage_power groups" in r.why]
    assert [r.where for r in lost] == ["leakage when A0&!A1&S"], [(r.where, r.why) for r in leak]


@pytest.mark.parametrize("when,found", [("A&!Y", True), ("A", True), ("!Y", True), ("A&Y", False), ("Y", False)])
def test_leakage_group_may_name_the_output(when, found):
    """A kit-style ``when`` naming the output (``A&!Y``) is valued by the spec's function: it is the
    group of state A=1 exactly when it holds there and nowhere else."""
    text = ('library (k) { cell (c) { leakage_power () { when : "%s"; value : 1; } } }' % when)
    cell = liberty.parse(text).one("cell")
    if found:
        assert plan.leakage(cell, (("A", 1),), (("Y", "!A"),)).value("when") == when
    else:
        with pytest.raises(SiloopError, match="0 leakage_power groups when A"):
            plan.leakage(cell, (("A", 1),), (("Y", "!A"),))


def test_a_cell_the_file_lacks_is_planned_and_fails():
    """A library without sl_nor2_1: it is planned from its spec and judged as one failed row."""
    lib = liberty.parse(TINY)
    cp = plan.plan_cell(lib, ours(["sl_nor2_1"])["sl_nor2_1"])
    assert not [p for p in cp.probes if p.kind != "dc"]
    rows = judge.judge(lib, [cp], {}, None)
    assert len(rows) == 1 and not rows[0].ok and "sl_nor2_1" in rows[0].why


@pytest.mark.parametrize("n, m, want", [
    (7, 7, [(0, 0), (0, 3), (0, 6), (3, 0), (3, 3), (3, 6), (6, 0), (6, 3), (6, 6)]),
    (4, 7, [(0, 0), (0, 3), (0, 6), (1, 0), (1, 3), (1, 6), (3, 0), (3, 3), (3, 6)]),
    (2, 1, [(0, 0), (1, 0)]), (1, 1, [(0, 0)])])
def test_capacitance_points_span_the_table(n, m, want):
    assert plan._spread(n, m) == want


def test_a_pins_capacitance_is_planned_over_its_tables_spread(typ):
    """A combinational pin's capacitance from charge probes at the nine points of every arc
    from it (sl_mux2_1's S: both of its when-arcs), a tristate's enable pin with the output
    driven to each level, and nothing but charge probes behind those checks."""
    lib = typ[1]
    cp = plan.plan_cell(lib, ours(["sl_mux2_1"])["sl_mux2_1"])
    caps = [c for c in cp.checks if c.entry == "rise_capacitance"]
    assert [c.where for c in caps] == [("pin", "S"), ("pin", "A0"), ("pin", "A1")]
    probes = caps[0].pick[3]
    assert {p.kind for p in probes} == {"charge"} and len(probes) == 9 * 2
    assert {(p.args[3], p.args[4]) for p in probes} == {(s, l) for s in (0.0186, 0.3294, 2.5074)
                                                        for l in (0.001, 0.0648, 0.3)}
    assert set(probes) <= set(cp.probes)
    tri = plan.plan_cell(lib, ours(["sl_ebuf_2"])["sl_ebuf_2"])
    e = next(c for c in tri.checks if c.entry == "rise_capacitance" and c.where == ("pin", "E"))
    sides = {p.args[2] for p in e.pick[3]}
    assert {p.kind for p in e.pick[3]} == {"charge"} and sides == {(("A", 0),), (("A", 1),)}


# --- logic -----------------------------------------------------------------------------------

def _truth(expr: str, names: str) -> list[int]:
    return [logic.evaluate(expr, v) for v in logic.vectors(list(names))]


@pytest.mark.parametrize("expr,names,table", [
    ("A | B & C", "ABC", [0, 0, 0, 1, 1, 1, 1, 1]),         # and binds tighter than or
    ("!A & B", "AB", [0, 1, 0, 0]),                         # not binds tighter than and
    ("A ^ B", "AB", [0, 1, 1, 0]),
    ("A ^ B | C", "ABC", [0, 1, 1, 1, 1, 1, 0, 1]),         # xor binds tighter than or
    ("A & B ^ C", "ABC", [0, 0, 0, 0, 0, 1, 1, 0]),         # Liberty: inversion, then XOR, then AND
    ("A'", "A", [1, 0]), ("A' & B", "AB", [0, 1, 0, 0]), ("(A & B)'", "AB", [1, 1, 1, 0]),
    ("A * B", "AB", [0, 0, 0, 1]), ("A + B", "AB", [0, 1, 1, 1]), ("A B", "AB", [0, 0, 0, 1]),
    ("A B + C", "ABC", [0, 1, 0, 1, 0, 1, 1, 1]), ("!(A+B)", "AB", [1, 0, 0, 0]),
    ("A | 1", "A", [1, 1]), ("A & 0", "A", [0, 0]), ("!0", "A", [1, 1]), ("1", "A", [1, 1])])
def test_expression_truth_tables(expr, names, table):
    """Each operator, constant and precedence, as a truth table in binary order (A most significant)."""
    assert _truth(expr, names) == table


@pytest.mark.parametrize("expr", ["(A & B", "A & B)", "A $ B", "A &", "", "A B C)"])
def test_bad_expressions_raise(expr):
    """Unbalanced parentheses, an unknown character, a missing operand are SiloopErrors."""
    with pytest.raises(SiloopError, match="libcheck"):
        logic.parse(expr)


def test_missing_variable_and_names():
    """A variable without a value raises (never read as 0); the names come in reading order."""
    with pytest.raises(SiloopError, match="reads B, which has no value"):
        logic.evaluate("A & B", {"A": 1})
    assert logic.parse("B & A | B'")[1] == ["B", "A"]


def test_vectors_first_pin_most_significant():
    """vectors(["A", "B"]) counts in binary with A the high bit."""
    assert list(logic.vectors(["A", "B"])) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


# --- waves -----------------------------------------------------------------------------------

T = np.linspace(0, 1e-9, 11)                      # 0.1 ns samples
RAMP = 1.2 * T / 1e-9                             # 0 -> 1.2 V over 1 ns
TT = np.linspace(0, 3e-9, 31)
TRI = np.interp(TT, [0, 1e-9, 2e-9, 3e-9], [0, 1.2, 0, 1.2])     # up, down, up


def test_cross_interpolates_a_ramp_exactly():
    """On a linear ramp the crossing is the exact time the line reaches the level."""
    assert waves.cross(T, RAMP, 0.5, True) == pytest.approx(0.5 / 1.2 * 1e-9, rel=1e-12, abs=0)
    assert waves.cross(T, 1.2 - RAMP, 0.5, False) == pytest.approx(0.7 / 1.2 * 1e-9, rel=1e-12, abs=0)


def test_cross_respects_direction_and_after():
    """A falling crossing is not a rising one; ``after`` skips the crossings before it."""
    assert waves.cross(TT, TRI, 0.6, True) == pytest.approx(0.5e-9, rel=1e-12)
    assert waves.cross(TT, TRI, 0.6, False) == pytest.approx(1.5e-9, rel=1e-12)
    assert waves.cross(TT, TRI, 0.6, True, after=1e-9) == pytest.approx(2.5e-9, rel=1e-12)


def test_cross_never_returns_a_time_before_after():
    """A crossing at 0.45 ns, inside the sample step that ``after`` = 0.48 ns falls in, is before
    ``after``: the next rising crossing (2.45 ns) is the one after it."""
    assert waves.cross(TT, TRI, 0.54, True) == pytest.approx(0.45e-9, rel=1e-12)
    assert waves.cross(TT, TRI, 0.54, True, after=0.48e-9) == pytest.approx(2.45e-9, rel=1e-12)


@pytest.mark.parametrize("level,rising,after", [(0.5, False, 0.0), (1.5, True, 0.0), (0.6, True, 2.6e-9)])
def test_cross_never_crossed_raises(level, rising, after):
    """A level not crossed that way after ``after`` raises, never a number."""
    v = RAMP if after == 0.0 else TRI
    t = T if after == 0.0 else TT
    with pytest.raises(SiloopError, match="never (rises|falls) through"):
        waves.cross(t, v, level, rising, after)


def test_integral_and_mean_between_non_sample_times():
    """A constant and a ramp integrate exactly between two times off the samples; mean divides."""
    a, b = 0.13e-9, 0.77e-9
    assert waves.integral(T, np.full_like(T, 2.0), a, b) == pytest.approx(2.0 * (b - a), rel=1e-12)
    assert waves.integral(T, RAMP, a, b) == pytest.approx(0.6e9 * (b * b - a * a), rel=1e-12)
    assert waves.mean(T, RAMP, a, b) == pytest.approx(0.6e9 * (a + b), rel=1e-12)
    assert waves.level_at(T, RAMP, a) == pytest.approx(1.2 * 0.13, rel=1e-12)
    # an end a hair past the last sample is the last sample
    assert waves.integral(T, RAMP, 0.0, 1e-9 + 0.5e-13) == pytest.approx(0.6e-9, rel=1e-12)


@pytest.mark.parametrize("a,b", [(-1e-12, 0.5e-9), (0.5e-9, 1.1e-9), (0.5e-9, 0.5e-9), (0.6e-9, 0.5e-9)])
def test_integral_outside_the_run_raises(a, b):
    """An interval not inside the run (or empty) raises."""
    with pytest.raises(SiloopError, match="outside the run"):
        waves.integral(T, RAMP, a, b)


# --- judge -----------------------------------------------------------------------------------

CONV = Conventions(time=1e-9, cap=1e-12, leakage=1e-12, delay_in=0.5, delay_out=0.5, slew_lo=0.2,
                   slew_hi=0.8, derate=1.0, vdd=1.2, temp=25.0)


def test_floors():
    """20 ps in ns; 1 pA x 1.2 V in pW; 0.25 fJ in pJ; no floor for the other kinds."""
    assert judge.floor("constraint", CONV) == pytest.approx(0.02, rel=1e-12)
    assert judge.floor("leakage", CONV) == pytest.approx(1.2, rel=1e-12)
    assert judge.floor("power", CONV) == pytest.approx(2.5e-4, rel=1e-12)
    assert [judge.floor(k, CONV) for k in ("delay", "transition", "capacitance")] == [0.0] * 3


@pytest.mark.parametrize("diff_fj,ok", [(0.249, True), (0.251, False)])
def test_energy_floor_025fj(diff_fj, ok):
    """A bench energy of 0.01 fJ (a flip-flop's D edge with the clock high): 0.249 fJ off passes
    (far past 25 %, but under 0.25 fJ), 0.251 fJ off fails, above and below."""
    allow = judge.floor("power", CONV)
    meas = 0.01e-3                                         # pJ
    for lib in (meas + diff_fj * 1e-3, meas - diff_fj * 1e-3):
        got, err = judge.within("power", lib, meas, allow)
        assert got is ok and err > LIMITS["power"][0]


@pytest.mark.parametrize("kind", list(LIMITS))
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor,ok", [(1.1, False), (0.9, True)], ids=["past", "inside"])
def test_within_relative_limit(kind, sign, factor, ok):
    """The Liberty value 1.1x the relative limit above or below the bench's fails; 0.9x passes
    (a bench value large enough that the floor does not decide)."""
    meas = 100.0
    rel = LIMITS[kind][0]
    lib = meas * (1 + sign * factor * rel)
    got, err = judge.within(kind, lib, meas, judge.floor(kind, CONV))
    assert got is ok and err == pytest.approx(factor * rel, rel=1e-9)


@pytest.mark.parametrize("diff_ns,ok", [(0.019, True), (0.021, False)])
def test_constraint_floor_20ps(diff_ns, ok):
    """A setup of 10 ps: 19 ps off passes (190 % > 25 %, but under 20 ps), 21 ps off fails."""
    allow = judge.floor("constraint", CONV)
    for lib in (0.010 + diff_ns, 0.010 - diff_ns):
        got, err = judge.within("constraint", lib, 0.010, allow)
        assert got is ok and err > LIMITS["constraint"][0]
        assert judge.within("delay", lib, 0.010, judge.floor("delay", CONV))[0] is False


@pytest.mark.parametrize("lib,ok", [(1.19, True), (1.21, False), (0.0, True)])
def test_leakage_floor_and_zero_bench(lib, ok):
    """A bench leakage of 0: the file's value passes within 1 pA x VDD (1.2 pW) though its error
    is infinite, and fails just past it."""
    got, err = judge.within("leakage", lib, 0.0, judge.floor("leakage", CONV))
    assert got is ok and err == (0.0 if lib == 0.0 else float("inf"))


@pytest.mark.parametrize("kind", list(LIMITS))
def test_zero_bench_nonzero_liberty_fails(kind):
    """A measured 0 beside a Liberty value past the floor (if any) is an infinite error, and fails."""
    lib = judge.floor(kind, CONV) * 1.01 + 1e-6
    assert judge.within(kind, lib, 0.0, judge.floor(kind, CONV)) == (False, float("inf"))


# --- plan: side inputs -----------------------------------------------------------------------

MUX = "(A0 & !S) | (A1 & S)"


def test_side_vector():
    """The select arc under its when; without one, the first sensitising vector; none raises."""
    assert plan.side_vector(MUX, ["A0", "A1", "S"], "S", "A0 & !A1") == {"A0": 1, "A1": 0}
    assert plan.side_vector(MUX, ["A0", "A1", "S"], "S", None) == {"A0": 0, "A1": 1}
    assert plan.side_vector(MUX, ["A0", "A1", "S"], "A1", None) == {"A0": 0, "S": 1}
    with pytest.raises(SiloopError, match="no side inputs"):
        plan.side_vector(MUX, ["A0", "A1", "S"], "S", "A0 & A1")
    with pytest.raises(SiloopError, match="no side inputs"):
        plan.side_vector("A0", ["A0", "S"], "S", None)


def test_tristate_sides():
    """The data input that drives each output level through the enable; both levels needed."""
    assert plan._tristate_sides("A", "!E", ["A", "E"], "E") == {0: {"A": 0}, 1: {"A": 1}}
    assert plan._tristate_sides("!A", "!E", ["A", "E"], "E") == {1: {"A": 0}, 0: {"A": 1}}
    with pytest.raises(SiloopError, match="both levels"):
        plan._tristate_sides("1", "!E", ["A", "E"], "E")


# --- judge: DC unateness ---------------------------------------------------------------------

def _dc(func, ins="AB", ts=None, out_of_z=None):
    """Rows like states.dc_table's; a Z row's output is ``out_of_z`` (a level that means nothing)."""
    rows = []
    for v in logic.vectors(list(ins)):
        z = bool(logic.evaluate(ts, v)) if ts else None
        y = out_of_z(v) if z else logic.evaluate(func, v)
        rows.append({"in": v, "out": {"Y": y}, "z": {"Y": z} if ts else {}})
    return rows


@pytest.mark.parametrize("func,rel,when,sense", [
    ("A & B", "A", None, "positive_unate"),
    ("!(A | B)", "B", None, "negative_unate"),
    ("A ^ B", "A", None, "non_unate"),
    ("A ^ B", "A", "B", "negative_unate"),
    ("A ^ B", "A", "!B", "positive_unate")])
def test_sense_dc(func, rel, when, sense):
    """Positive, negative, non-unate; a when keeps only the rows (both ends) it holds in."""
    assert judge._sense_dc(_dc(func), "Y", rel, when) == sense


def test_sense_dc_skips_z_rows():
    """A buffer Y = A released by E: the rows the simulation found released (their inverted
    levels) are not read, whatever the file states; read as driven, they make it non-unate."""
    rows = _dc("A", "AE", ts="!E", out_of_z=lambda v: 1 - v["A"])
    assert judge._sense_dc(rows, "Y", "A", None) == "positive_unate"
    driven = [{**r, "z": {"Y": False}} for r in rows]
    assert judge._sense_dc(driven, "Y", "A", None) == "non_unate"
    rows[1]["out"]["Y"] = None                  # A=0, E=1: enabled, level undecided
    with pytest.raises(SiloopError, match="undecided DC level"):
        judge._sense_dc(rows, "Y", "A", None)


# --- report ----------------------------------------------------------------------------------

MEASURED = SimpleNamespace(plans=[SimpleNamespace(cell="sl_x", kind="combinational")])
COLS = ["cell", "kind", "arcs", "entries"] + [t for t, *_ in report.TYPES] + ["facts", "verdict"]


def _row(entry, err, ok=True, where="Y <- A combinational"):
    return Row("sl_x", entry, where, "(0,0)", 1.0, 1.0, err, ok)


def _cells(line: str) -> dict[str, str]:
    return dict(zip(COLS, (c.strip() for c in line.strip("|").split("|"))))


@pytest.mark.parametrize("order", [1, -1], ids=["small-first", "large-first"])
def test_cell_table_worst_is_the_largest(order):
    """Two delay errors (3 %, 8 %) in either order: the worst printed is 8 %; a failing power
    entry is counted and listed by ``failing`` and in the markdown."""
    rows = [_row("cell_rise", 0.03), _row("cell_fall", 0.08)][::order]
    rows += [_row("rise_power", 0.40, ok=False, where="internal_power Y <- A"),
             _row("leakage_power", float("inf"), ok=True, where="leakage"), _row("function", None)]
    line = report.cell_table(MEASURED, rows)[2]
    c = _cells(line)
    assert (c["cell"], c["delay"], c["power"], c["leakage"], c["transition"]) == \
        ("sl_x", "8.0 %", "40.0 %", "-", "-")
    assert c["arcs"] == "Y <- A combinational" and c["entries"] == "5"
    assert c["facts"] == "1 of 1" and c["verdict"] == "1 failing"
    bad = report.failing(rows)
    assert len(bad) == 3 and "| sl_x | rise_power | internal_power Y <- A |" in bad[2] and "40.0 %" in bad[2]
    md = report.markdown({"typ": (MEASURED, rows)})
    assert line in md and bad[2] in md and "0 of 1 cells pass; 5 entries judged, 1 failing." in md


def test_all_passing_rows():
    """No failing row: the verdict is pass and ``failing`` says so."""
    rows = [_row("cell_rise", 0.08), _row("cell_rise", 0.03)]
    assert _cells(report.cell_table(MEASURED, rows)[2])["verdict"] == "pass"
    assert report.failing(rows) == ["No entry fails."]


def test_cli_refuses_an_unknown_corner_in_one_line(capsys):
    """`siloop libcheck --corner nokit`: one line on stderr, exit 1, nothing simulated."""
    from siloop.cli import main
    assert main(["libcheck", "--corner", "nokit", "--no-kit"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "unknown corner 'nokit'" in err[0], err


def _range_row(lo, hi, vals):
    from types import SimpleNamespace
    from siloop.verify.libcheck import judge as J
    from siloop.verify.libcheck.liberty import parse
    pin = parse(f"library (x) {{ cell (c) {{ pin (A) {{ rise_capacitance_range ({lo}, {hi}); }} }} }}").one("cell").one("pin")
    c = SimpleNamespace(entry="rise_capacitance_range")
    return J._range("c", c, "pin A", pin, vals)


@pytest.mark.parametrize("vals", [[1.0, 2.0], [2.0, 1.0]], ids=["rising", "falling"])
def test_capacitance_range_holds_the_least_and_the_greatest(vals):
    """The range (min, max) must hold the least and the greatest measured value within 10 %, in
    either order of the values; a range with min above max fails."""
    assert _range_row(0.95, 2.05, vals).ok
    assert not _range_row(1.5, 2.05, vals).ok          # the least value is 33 % under the min
    assert not _range_row(0.95, 1.5, vals).ok          # the greatest is 25 % over the max
    assert _range_row(1.05, 1.9, vals).ok              # 5 % each way: inside the 10 %
    assert not _range_row(2.05, 0.95, vals).ok         # min and max exchanged


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", [-0.4e-9, 0.25e-9])
def test_constraint_search_returns_the_least_passing_offset(monkeypatch, kind, edge):
    """Setup and hold are the least offset at which the trial passes: with a flip-flop that passes
    from ``edge`` on (and a delay 5 % above the reference there), the search lands within its
    resolution above ``edge``, whichever side of zero."""
    from siloop.verify.libcheck import seq

    def trial(dut, clk, d, q, kind_, rise, s_d, s_c, offset, work):
        if offset >= seq.MARGIN:
            return True, 100e-12
        return (offset >= edge, 105e-12) if offset >= edge else (False, None)
    monkeypatch.setattr(seq, "_trial", trial)
    x = seq.constraint(None, "CLK", "D", "Q", kind, True, 0.1e-9, 0.1e-9, Path("/nonexistent"))
    assert edge <= x <= edge + seq.RESOLUTION, (x, edge)


# --- a flip-flop's pin entries (issue 20) -----------------------------------------------------

FF = Path(__file__).parent / "cases" / "libcheck" / "ff_pins.lib"
SLEWS = (0.02, 2.5)                                    # the ends of the case's clock axes (ns)
# the case file's numbers (pJ), typed here again: {slew: {pin: {edge: {state: value}}}}
FILE_E = {
    0.02: {"CLK": {"rise": {"!D&!Q": 0.0066, "D&Q": 0.0095},
                   "fall": {"!D&!Q": 0.009, "!D&Q": 0.0243, "D&!Q": 0.0245, "D&Q": 0.0062}},
           "D": {"rise": {"!CLK": 0.015, "CLK": 0.0001}, "fall": {"!CLK": 0.018, "CLK": 0.0005}}},
    2.5: {"CLK": {"rise": {"!D&!Q": 0.0139, "D&Q": 0.0168},
                  "fall": {"!D&!Q": 0.0166, "!D&Q": 0.0367, "D&!Q": 0.0321, "D&Q": 0.0139}},
          "D": {"rise": {"!CLK": 0.021, "CLK": 0.0}, "fall": {"!CLK": 0.025, "CLK": 0.0005}}},
}
FILE_W = {(True, 0.02): 0.135, (True, 2.5): 0.71, (False, 0.02): 0.186, (False, 2.5): 0.505}    # ns


def _new(r: Row) -> bool:
    return r.where.startswith(("internal_power CLK when", "internal_power D when")) or "min_pulse_width" in r.where


FF_DUTY = Duty("ff1", "flipflop", ("D", "CLK"), ("Q",), (("Q", "D"),), clock="CLK")


def _ff_plan():
    return plan.plan_cell(liberty.parse(FF.read_text()), FF_DUTY)


def _ff_results(k: float = 1.05, q_changed=None, energy=None, width=None) -> dict:
    """Results of the case's probes: every energy and width ``k`` x the file's (SI units); Q
    changes on the rising clock edges with D != Q (or as ``q_changed(pin, edge, state)`` says);
    ``energy`` / ``width`` override one value: {(slew, pin, edge, state): pJ}, {(high, slew): ns}."""
    out = {}
    for p in _ff_plan().probes:
        if p.kind == "ffpower":
            slew = p.args[-1]
            res = {}
            for pin, edges_ in FILE_E[slew].items():
                res[pin] = {}
                for edge, states in edges_.items():
                    res[pin][edge] = {}
                    for st, e in states.items():
                        e = (energy or {}).get((slew, pin, edge, st), k * e)
                        res[pin][edge][st] = {"energy": e * 1e-12, "q_changed": False, "q_swing": 0.0, "window": 2e-9}
            for st in ("!D&Q", "D&!Q"):                # Q's arc: the rising clock edge changes Q
                res["CLK"]["rise"][st] = {"energy": 0.027e-12, "q_changed": True, "q_swing": 1.2, "window": 2e-9}
            if q_changed:
                for pin in res:
                    for edge in res[pin]:
                        for st in res[pin][edge]:
                            res[pin][edge][st]["q_changed"] = q_changed(pin, edge, st)
            out[p] = res
        elif p.kind == "pulse":
            high, slew = p.args[3], p.args[4]
            out[p] = {"value": (width or {}).get((high, slew), k * FILE_W[(high, slew)]) * 1e-9}
    return {"ff1": out}


def _ff_rows(text: str | None = None, results: dict | None = None) -> list[Row]:
    lib = liberty.parse(FF.read_text() if text is None else text)
    rows = judge.judge(lib, [_ff_plan()], results or _ff_results(), Conventions.read(lib))
    return [r for r in rows if _new(r)]


def _group(text: str, pin: str, when: str):
    g = [g for g in liberty.parse(text).one("cell").one("pin", pin).sub("internal_power") if g.value("when") == when]
    assert len(g) == 1
    return g[0]


def _bad(rows: list[Row]) -> set:
    return {(r.entry, r.where, r.point) for r in rows if not r.ok}


def test_ff_pin_entries_planned_from_the_flip_flop_not_the_file():
    """The plan holds the clock pin's energy in each (D, Q) state (a fact where D != Q rises), the
    data pin's at each clock level and the two pulse widths, each at the first and last slew of the
    clock's axes; a copy without any of those groups is planned the same (its rows then fail)."""
    text = FF.read_text()
    cp = _ff_plan()
    mine = sorted((c.entry, judge.label(c.where), c.point, c.limit) for c in cp.checks
                  if c.where[0] == "pinpower" or "min_pulse_width" in c.where)
    want = []
    for st in ("!D&!Q", "!D&Q", "D&!Q", "D&Q"):
        for i in (0, 2):
            want.append(("fall_power", f"internal_power CLK when {st}", (i, 0), "power"))
            if st in ("!D&!Q", "D&Q"):
                want.append(("rise_power", f"internal_power CLK when {st}", (i, 0), "power"))
        if st in ("!D&Q", "D&!Q"):
            want.append(("rise_power", f"internal_power CLK when {st}", (), "fact"))
    for lvl in ("!CLK", "CLK"):
        for e in ("rise_power", "fall_power"):
            want += [(e, f"internal_power D when {lvl}", (i, 0), "power") for i in (0, 2)]
    for e in ("rise_constraint", "fall_constraint"):
        want += [(e, "CLK <- CLK min_pulse_width", (i, 0), "constraint") for i in (0, 1)]
    assert mine == sorted(want)
    probes = sorted(p.args for p in cp.probes if p.kind in ("ffpower", "pulse"))
    assert probes == sorted([("CLK", "D", "Q", 0.001, 0.02), ("CLK", "D", "Q", 0.001, 2.5),
                             ("CLK", "D", "Q", True, 0.02), ("CLK", "D", "Q", True, 2.5),
                             ("CLK", "D", "Q", False, 0.02), ("CLK", "D", "Q", False, 2.5)])
    lib = liberty.parse(text)
    cell = lib.one("cell")
    cut = text
    spans = [g.span for pin in ("CLK", "D") for g in cell.one("pin", pin).sub("internal_power")]
    spans.append(plan.timing(cell, "CLK", "CLK", "min_pulse_width", None).span)
    for a, b in sorted(spans, reverse=True):
        cut = cut[:a] + cut[b:]
    bare = plan.plan_cell(liberty.parse(cut), FF_DUTY)
    assert [(c.entry, c.where, c.point) for c in bare.checks] == [(c.entry, c.where, c.point) for c in cp.checks]
    rows = _ff_rows(cut)
    assert len(rows) == len(want) and not any(r.ok for r in rows) and all(r.why for r in rows)


def test_ff_pin_entries_pass_when_measured_alike():
    """Every new entry of the case measured 5 % above the file's: all 26 rows pass; the facts say
    the file writes 0 and Q changes; a ``when`` written "(D * Q)" is found for the state D&Q."""
    rows = _ff_rows()
    assert len(rows) == 26 and all(r.ok for r in rows), [r for r in rows if not r.ok]
    facts = [r for r in rows if r.fact]
    assert {r.where for r in facts} == {"internal_power CLK when !D&Q", "internal_power CLK when D&!Q"}
    assert all(r.liberty == "0" and r.measured.startswith("Q changes") for r in facts)
    dq = [r for r in rows if r.where == "internal_power CLK when D&Q" and r.entry == "rise_power"]
    assert [(r.point, r.liberty) for r in dq] == [("(0,0)", 0.0095), ("(2,0)", 0.0168)]
    assert all(r.measured == pytest.approx(1.05 * r.liberty, rel=1e-9) for r in dq)


def test_missing_clock_power_group_fails():
    """The CLK group of !D&!Q left out: exactly its four rows fail, each saying none was found;
    every clock group left out: all 14 clock-pin rows fail."""
    text = FF.read_text()
    g = _group(text, "CLK", "!D&!Q")
    rows = _ff_rows(text[:g.span[0]] + text[g.span[1]:])
    bad = [r for r in rows if not r.ok]
    assert _bad(rows) == {(e, "internal_power CLK when !D&!Q", p) for e in ("rise_power", "fall_power")
                          for p in ("(0,0)", "(2,0)")}
    assert all("0 internal_power groups of pin CLK when !D&!Q" in r.why for r in bad)
    cut = text
    for w in ("(D * Q)", "D&!Q", "!D&Q", "!D&!Q"):
        g = _group(cut, "CLK", w)
        cut = cut[:g.span[0]] + cut[g.span[1]:]
    rows = _ff_rows(cut)
    assert {r.where for r in rows if not r.ok} == {f"internal_power CLK when {s}" for s in ("!D&!Q", "!D&Q", "D&!Q", "D&Q")}
    assert sum(not r.ok for r in rows) == 14


@pytest.mark.parametrize("when,why", [("!D&Q", "2 internal_power groups"),       # a second group of one state
                                      ("D", "0 internal_power groups"),          # true in two states
                                      ("!D&!Q&!CLK", "reads CLK")])              # names a pin not in the state
def test_clock_group_found_by_a_when_true_in_its_state_alone(when, why):
    """The !D&!Q group's ``when`` rewritten: a state named twice, a when true in more than one state
    or one reading another pin is a failed row (the state that lost its group fails too)."""
    text = FF.read_text()
    a = _group(text, "CLK", "!D&!Q").attr("when")
    rows = _ff_rows(text[:a.span[0]] + f'"{when}"' + text[a.span[1]:])
    bad = [r for r in rows if not r.ok]
    assert {r.where for r in bad} >= {"internal_power CLK when !D&!Q"}
    assert any(why in r.why for r in bad), [r.why for r in bad]
    assert all(r.where.startswith("internal_power CLK") for r in bad)


@pytest.mark.parametrize("value,ok", [('"0"', True), ('"0.0"', True), ('"-0"', True), ('"1e-9"', False),
                                      ('"0.001"', False), ('"-0.001"', False)])
def test_zero_rise_where_q_changes(value, ok):
    """The clock pin's rise_power of !D&Q is a fact: 0 (however written) passes, anything else
    fails."""
    text = FF.read_text()
    a = _group(text, "CLK", "!D&Q").one("rise_power").attr("values")
    rows = _ff_rows(text[:a.span[0]] + value + text[a.span[1]:])
    assert _bad(rows) == (set() if ok else {("rise_power", "internal_power CLK when !D&Q", "")})


def test_zero_rise_fails_when_the_bench_sees_q_hold():
    """The file's 0 stands only where the bench shows Q changing: a run in which the rising edge of
    D&!Q left Q as it was fails the fact; a D == Q edge that changed Q fails its energy rows."""
    def moved(pin, edge, st):
        return pin == "CLK" and edge == "rise" and st in ("!D&Q", "D&Q")    # D&!Q held, D&Q moved
    rows = _ff_rows(results=_ff_results(q_changed=moved))
    assert _bad(rows) == {("rise_power", "internal_power CLK when D&!Q", ""),
                          ("rise_power", "internal_power CLK when D&Q", "(0,0)"),
                          ("rise_power", "internal_power CLK when D&Q", "(2,0)")}
    assert all("Q changed" in r.why for r in rows if not r.ok and r.point)


@pytest.mark.parametrize("table,why", [
    ('index_1 ("0.02, 0.5, 2.5"); values ("0.0066, 0.01");', "values are not 3 x 1"),    # one point short
    ('values ("0.0066, 0.01, 0.0139");', "no index_1 of its own"),            # the index left to the template
    ('index_1 ("0.02, 0.5, 2.5"); values ("0.0066, x, 0.0139");', "not a row of numbers"),    # garbled
    ('index_1 ("0.03, 0.5, 2.5"); values ("0.0066, 0.01, 0.0139");', "index_1 point 0 is 0.03"),
    ('values ("0.0066");', "no index_1"),                                     # a scalar for a table
    ('index_1 ("0.02, 0.5, 2.5"); index_2 ("0.001"); values ("0.0066", "0.01", "0.0139");', "not a table of one variable"),
])
def test_garbled_clock_power_table_fails(table, why):
    """The rise_power table of !D&!Q garbled: its rows fail saying why (a moved first index fails
    the first point only), and no other row changes."""
    text = FF.read_text()
    t = _group(text, "CLK", "!D&!Q").one("rise_power")
    body = text[t.span[0]:t.span[1]]
    new = body[:body.index("{") + 1] + " " + table + " }"
    rows = _ff_rows(text[:t.span[0]] + new + text[t.span[1]:])
    bad = [r for r in rows if not r.ok]
    pts = {"(0,0)"} if "index_1 point" in why else {"(0,0)", "(2,0)"}
    assert _bad(rows) == {("rise_power", "internal_power CLK when !D&!Q", p) for p in pts}
    assert all(why in r.why for r in bad), [r.why for r in bad]


@pytest.mark.parametrize("k", [1.1, 0.9], ids=["past", "inside"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_ff_entries_at_their_limits(k, side):
    """The file's value ``k`` x its limit away from the bench's, above and below: a clock energy
    (25 %), a data energy where the 0.25 fJ floor decides (file 0 at the slowest slew), a pulse
    width (25 %, over 20 ps there) and one where 20 ps decides (file 0.05 ns) fail past the
    limit and pass inside it; the other rows keep passing."""
    e_clk = 0.0139 / (1 + side * k * 0.25)                # lib = meas (1 + side k 25 %)
    e_d = 0.0 - side * k * 2.5e-4                        # lib 0 = meas + side k x 0.25 fJ
    w_rel = 0.71 / (1 + side * k * 0.25)
    text = FF.read_text()
    g = plan.timing(liberty.parse(text).one("cell"), "CLK", "CLK", "min_pulse_width", None)
    v = g.one("fall_constraint").attr("values")
    text = text[:v.span[0]] + '"0.05, 0.505"' + text[v.span[1]:]
    w_abs = 0.05 - side * k * 0.02
    res = _ff_results(energy={(2.5, "CLK", "rise", "!D&!Q"): e_clk, (2.5, "D", "rise", "CLK"): e_d},
                      width={(True, 2.5): w_rel, (False, 0.02): w_abs})
    rows = _ff_rows(text, res)
    targets = {("rise_power", "internal_power CLK when !D&!Q", "(2,0)"), ("rise_power", "internal_power D when CLK", "(2,0)"),
               ("rise_constraint", "CLK <- CLK min_pulse_width", "(1,0)"),
               ("fall_constraint", "CLK <- CLK min_pulse_width", "(0,0)")}
    assert _bad(rows) == (targets if k > 1 else set())


@pytest.mark.parametrize("first,ok", [("0.02000001", True), ("0.0200001", False)], ids=["inside", "past"])
def test_index_matches_the_slew_measured(first, ok):
    """The table's first index 5e-7 off the slew measured (0.02 ns) is that slew; 5e-6 off is
    another point, and the first row fails naming it."""
    text = FF.read_text()
    i = _group(text, "CLK", "!D&!Q").one("rise_power").attr("index_1")
    rows = _ff_rows(text[:i.span[0]] + f'"{first}, 0.5, 2.5"' + text[i.span[1]:])
    assert _bad(rows) == (set() if ok else {("rise_power", "internal_power CLK when !D&!Q", "(0,0)")})


def _stub_trials(monkeypatch, need: dict, ref=100e-12, slow=None):
    """``pulsewidth._trial`` of a flip-flop that captures value v from width ``need[v]`` on (its
    delay ``ref``, or ``slow(v, width)`` x ``ref`` if given)."""
    from siloop.verify.libcheck import pulsewidth

    def trial(dut, clk, d, q, high, slew, width, work):
        return {v: ((width >= w), (slow(v, width) if slow else 1.0) * ref if width >= w else None)
                for v, w in need.items()}
    monkeypatch.setattr(pulsewidth, "_trial", trial)
    dut = SimpleNamespace(conv=CONV, cell="stub")
    return pulsewidth, dut


@pytest.mark.parametrize("need", [{1: 0.2e-9, 0: 0.5e-9}, {1: 0.5e-9, 0: 0.2e-9}], ids=["1-first", "0-first"])
@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
def test_min_width_is_the_least_good_for_both_values(monkeypatch, need, high):
    """A width is good only if both data values are captured: the result is the least width good
    for both (the greater of the two least widths), in either order of the values; never the
    lesser."""
    pw, dut = _stub_trials(monkeypatch, need)
    got = pw.min_width(dut, "CLK", "D", "Q", high, 0.1e-9, Path("/nonexistent"))
    assert 0.5e-9 <= got["value"] <= 0.5e-9 + pw.RESOLUTION, got
    assert got["ref"] == {"1": 100e-12, "0": 100e-12} and got["trials"] > 5


@pytest.mark.parametrize("slowdown,lands", [(1.10, 0.3e-9), (1.1001, 0.4e-9)], ids=["inside", "past"])
def test_min_width_push_out_criterion(monkeypatch, slowdown, lands):
    """Captured from 0.3 ns on, but with a delay ``slowdown`` x the ample pulse's up to 0.4 ns: at
    exactly 1.10 x the width 0.3 ns is good; just past it the least good width is 0.4 ns."""
    pw, _ = _stub_trials(monkeypatch, {1: 0.3e-9, 0: 0.1e-9},
                         slow=lambda v, w: slowdown if (v == 1 and w < 0.4e-9) else 1.0)
    dut = SimpleNamespace(conv=CONV, cell="stub")
    got = pw.min_width(dut, "CLK", "D", "Q", True, 0.1e-9, Path("/nonexistent"))
    assert lands <= got["value"] <= lands + pw.RESOLUTION, got


def test_min_width_without_a_bracket_raises(monkeypatch):
    """A flip-flop that captures even a 4 ps pulse, or not with the ample one, is an error."""
    pw, dut = _stub_trials(monkeypatch, {1: 0.0, 0: 0.0})
    with pytest.raises(SiloopError, match="still captures: no bracket"):
        pw.min_width(dut, "CLK", "D", "Q", True, 0.1e-9, Path("/nonexistent"))
    pw, dut = _stub_trials(monkeypatch, {1: 1.0, 0: 0.0})
    with pytest.raises(SiloopError, match="no capture of 1"):
        pw.min_width(dut, "CLK", "D", "Q", False, 0.1e-9, Path("/nonexistent"))


@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
@pytest.mark.parametrize("width", [0.05e-9, 0.999e-9, 1.0e-9, 1.5e-9])
def test_pulse_points(high, width):
    """The pulse's two 50 % crossings are ``width`` apart; both edges run at VDD per 0-100 % ramp
    (1 ns); under the ramp the pulse is a triangle short of the other rail, from it a flat top."""
    from siloop.verify.libcheck import pulsewidth
    pts = pulsewidth.pulse_points(0.2e-9, 1e-9, width, 0.5, 1.2, high)
    t = np.linspace(0, 4e-9, 400001)
    v = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    a = waves.cross(t, v, 0.6, high)
    b = waves.cross(t, v, 0.6, not high, a)
    assert b - a == pytest.approx(width, abs=1e-14)
    slopes = {round(abs(p1[1] - p0[1]) / (p1[0] - p0[0]) * 1e-9, 9) for p0, p1 in zip(pts, pts[1:]) if p1[1] != p0[1]}
    assert slopes == {1.2}
    far = max(abs(p[1] - pts[0][1]) for p in pts)
    assert (far == pytest.approx(1.2)) is (width >= 1e-9) and far < 1.2 + 1e-12
    with pytest.raises(SiloopError, match="positive"):
        pulsewidth.pulse_points(0.0, 1e-9, 0.0, 0.5, 1.2, high)


@pytest.mark.parametrize("damage,fails", [
    ("liberty_clock_power_doubled", "clock"), ("liberty_clock_power_halved", "clock"),
    ("liberty_pulse_width_doubled", "pulse"), ("liberty_pulse_width_halved", "pulse")])
def test_ff_liberty_damages(damage, fails):
    """Each damage to the new entries fails exactly the rows it edits: every clock-pin energy
    (not the facts: 0 doubled is 0) or every pulse width; the data pin's rows pass."""
    from siloop.damage import liberty as libdamage
    text = FF.read_text()
    lib = liberty.parse(text)
    what, changes = libdamage.edits(damage, text, lib.one("cell", "ff1"), _ff_plan())
    rows = _ff_rows(libdamage.apply(text, lib, "ff1", changes))
    bad = [r for r in rows if not r.ok]
    if fails == "clock":
        assert {r.where.split(" when")[0] for r in bad} == {"internal_power CLK"} and len(bad) == 12
        assert not any(r.fact for r in bad)
    else:
        assert {r.where for r in bad} == {"CLK <- CLK min_pulse_width"} and len(bad) == 4
    assert libdamage.EXPECT[damage] in {r.entry for r in bad}
    assert libdamage.damages_for("typ", "flipflop", "sl_dff_1").count(damage) == 1
    assert damage not in libdamage.damages_for("typ", "flipflop", "sl_dff_2")
    assert damage not in libdamage.damages_for("typ", "combinational", "sl_inv_1")


@pytest.mark.parametrize("entry,where,point,at", [
    ("rise_power", ("pinpower", "CLK", (("D", 1), ("Q", 1))), (1, 0), 1),    # one row of three
    ("fall_constraint", ("timing", "CLK", "CLK", "min_pulse_width", None), (1, 0), 1),
    ("rise_constraint", ("timing", "D", "CLK", "setup_rising", None), (1, 0), None)])    # two rows of two
def test_value_edit_sets_one_point(entry, where, point, at):
    """``value_edit`` sets exactly the point named, in a table of one variable (one row) or of two."""
    from siloop.damage import liberty as libdamage
    text = FF.read_text()
    lib = liberty.parse(text)
    cell = lib.one("cell")
    before = liberty.table(judge.group_of(cell, where).one(entry))[2]
    (a, b, new), = libdamage.value_edit(text, cell, where, entry, point, 9.5)
    after = liberty.table(judge.group_of(liberty.parse(text[:a] + new + text[b:]).one("cell"), where).one(entry))[2]
    want = [row[:] for row in before]
    want[point[0]][point[1]] = 9.5
    assert after == want


def test_state_terms():
    """A state's product term in its pins' order; a when holds in one state alone or not."""
    assert logic.term({"D": 0, "Q": 1}) == "!D&Q" and logic.term({"CLK": 1}) == "CLK"
    assert logic.holds_only_in("(D * !Q)", {"D": 1, "Q": 0})
    assert not logic.holds_only_in("D", {"D": 1, "Q": 0})
    assert not logic.holds_only_in("D&!Q", {"D": 0, "Q": 0})
    with pytest.raises(SiloopError, match="reads CLK"):
        logic.holds_only_in("D&CLK", {"D": 1, "Q": 0})


@pytest.mark.parametrize("order", [1, -1], ids=["small-first", "large-first"])
def test_pulse_width_column_apart_from_setup_hold(order):
    """A setup error (5 %) and two pulse-width errors (12 %, 3 %) in either order: setup/hold shows
    5 %, pulse width 12 %; a zero-power fact row counts among the facts."""
    rows = [_row("rise_constraint", 0.05, where="D <- CLK setup_rising")]
    rows += [_row("rise_constraint", 0.12, where="CLK <- CLK min_pulse_width"),
             _row("fall_constraint", 0.03, where="CLK <- CLK min_pulse_width")][::order]
    rows.append(Row("sl_x", "rise_power", "internal_power CLK when !D&Q", "", "0", "Q changes", None, True, fact=True))
    c = _cells(report.cell_table(MEASURED, rows)[2])
    assert (c["setup/hold"], c["pulse width"], c["facts"], c["power"]) == ("5.0 %", "12.0 %", "1 of 1", "-")


FAST_FIGURE = ('the fast corner benched by the independent Liberty bench (SPEC.md: "Every corner the '
               'library ships is benched")')


def test_every_shipped_corner_is_benched():
    """The corners whose Liberty the library ships (charlib.corners) against the corners the bench
    (siloop libcheck) and its Liberty damages cover; a shipped corner left out stands in
    docs/unmet.md."""
    from siloop.charlib.corners import CORNERS as SHIPPED
    from siloop.damage.harness import LIB_CORNERS
    from siloop.unmet import gate
    from siloop.verify.libcheck.command import CORNERS as BENCHED
    left = [c for c in SHIPPED if c not in BENCHED or c not in LIB_CORNERS]
    assert set(BENCHED) <= set(SHIPPED) and set(LIB_CORNERS) <= set(SHIPPED)
    gate(FAST_FIGURE, met=not left, measured=f"{' and '.join(BENCHED)} only (siloop libcheck, the damage matrix); "
                                             f"not {', '.join(left)}", rel=None)


def test_op_loop_reads_a_value_past_a_note_on_stderr(tmp_path, monkeypatch):
    """ngspice writes notes on stderr ("Starting dynamic gmin stepping") while it prints values on
    stdout: a note written in the middle of a printed line leaves the value read (a fake ngspice
    writes the line in two parts with the note between); a value really missing still raises."""
    import os
    from siloop.verify.libcheck import spice
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nprintf 'libcheck_state 0\\nv(n_x) '\n"
                    "printf 'Note: Starting dynamic gmin stepping\\n' >&2\nprintf '= 1.5e-07\\n'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    assert spice.run_op_loop("* deck\n", tmp_path / "run", 1) == [{"v(n_x)": 1.5e-07}]
    assert "Note: Starting dynamic gmin stepping" in (tmp_path / "run" / "ngspice.log").read_text()
    fake.write_text("#!/bin/sh\nprintf 'libcheck_state 0\\n'\n")
    with pytest.raises(SiloopError, match="gave 0 of 2 states|out of order|gave 1 of 2"):
        spice.run_op_loop("* deck\n", tmp_path / "run", 2)



# ------------------------------------------------------------------ the constraint search

@pytest.mark.parametrize("limit", [-2.4999e-9, -1.3e-9, -0.2e-9, -50e-12, -1e-12, 0.0, 1e-12, 49e-12, 50e-12,
                                   51e-12, 0.137e-9, 0.8e-9, 2.4999e-9, 2.5e-9])
def test_constraint_search_finds_a_known_limit(limit):
    """A trial that passes from ``limit`` up: the bracket holds it (lo fails, hi passes) and the
    bisection lands within the resolution above it, on either side of zero and at the span's ends."""
    from siloop.verify.libcheck import seq
    tried = []

    def passes(x):
        tried.append(x)
        return x >= limit
    lo, hi = waves.bracket(passes, seq.STEP, *seq.SPAN)
    assert lo < limit <= hi and not passes(lo) and passes(hi)
    got = waves.least_passing(passes, lo, hi, seq.RESOLUTION)
    assert limit <= got <= limit + seq.RESOLUTION
    assert tried[0] == 0.0 and all(seq.SPAN[0] <= x <= seq.SPAN[1] for x in tried)


@pytest.mark.parametrize("limit,end", [(-2.6e-9, "lo_end"), (-2.5e-9, "lo_end"), (2.6e-9, "hi_end"), (float("inf"), "hi_end"),
                                       (float("-inf"), "lo_end")])
def test_constraint_search_past_the_span_is_an_error(limit, end):
    """No bracket within the span (the trial passes even at its low end, or fails even at its high
    end) is an error naming the end, never a value."""
    from siloop.verify.libcheck import seq
    with pytest.raises(ValueError, match=end):
        waves.bracket(lambda x: x >= limit, seq.STEP, *seq.SPAN)


def test_constraint_search_needs_zero_inside_the_span():
    with pytest.raises(ValueError, match="lo_end < 0 < hi_end"):
        waves.bracket(lambda x: x >= 0.1, 50e-12, 0.0, 1.0)
    with pytest.raises(ValueError, match="positive step"):
        waves.bracket(lambda x: x >= 0.1, 0.0, -1.0, 1.0)


def test_constraint_search_is_shorter_than_the_span_bisection():
    """At a limit of 120 ps the search takes 4 trials to bracket and 5 to close to 4 ps, where the
    bisection of the whole span took 2 + 11."""
    from siloop.verify.libcheck import seq
    n = []

    def passes(x):
        n.append(x)
        return x >= 120e-12
    lo, hi = waves.bracket(passes, seq.STEP, *seq.SPAN)
    k = len(n)
    waves.least_passing(passes, lo, hi, seq.RESOLUTION)
    assert (k, len(n) - k) == (4, 5)
