"""siloop.verify.libcheck's pure pieces, without ngspice or a kit tool.

The Liberty reader (values, spans, tables, garbled texts, the committed lib/siloop_typ.lib and a
one-cell library cut from it), the Boolean expressions, the waveform measures, the judge's limits
(every kind just past / just inside on both sides, the 20 ps and 1 pA x VDD floors), the side
inputs of an arc, the DC unateness and the report's worst error per entry type.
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
    assert [g.name for g in one.sub("lu_table_template")] == ["delay_template", "constraint_template"]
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
    """20 ps in ns; 1 pA x 1.2 V in pW; no floor for the other kinds."""
    assert judge.floor("constraint", CONV) == pytest.approx(0.02, rel=1e-12)
    assert judge.floor("leakage", CONV) == pytest.approx(1.2, rel=1e-12)
    assert [judge.floor(k, CONV) for k in ("delay", "transition", "capacitance", "power")] == [0.0] * 4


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
    assert judge._sense_dc(_dc(func), func, "Y", rel, when, None) == sense


def test_sense_dc_skips_z_rows():
    """A buffer Y = A released by E: the released rows' (inverted) levels are not read."""
    rows = _dc("A", "AE", ts="!E", out_of_z=lambda v: 1 - v["A"])
    assert judge._sense_dc(rows, "A", "Y", "A", None, "!E") == "positive_unate"
    assert judge._sense_dc(rows, "A", "Y", "A", None, None) == "non_unate"
    rows[1]["out"]["Y"] = None                  # A=0, E=1: enabled, level undecided
    with pytest.raises(SiloopError, match="undecided DC level"):
        judge._sense_dc(rows, "A", "Y", "A", None, "!E")


# --- report ----------------------------------------------------------------------------------

MEASURED = SimpleNamespace(plans=[SimpleNamespace(cell="sl_x", kind="combinational")])
COLS = ["cell", "kind", "arcs", "entries"] + [t for t, _ in report.TYPES] + ["facts", "verdict"]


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
