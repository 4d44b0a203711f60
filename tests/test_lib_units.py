"""Quick checks of `siloop lib`'s pieces that need no simulator: corners, functions, arcs,
the Liberty writer (parsed back by liberty-parser) and the CLI's bad-input messages."""

from __future__ import annotations

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from siloop.cli import main
from siloop.errors import SiloopError
from siloop.charlib import arcs, liberty_writer
from siloop.charlib.boolexpr import evaluate, support, to_liberty
from siloop.charlib.corners import CORNERS, parse_corners
from siloop.charlib.model import FF, CellModel
from siloop.charlib.thresholds import from_kit


def _model(**kw) -> CellModel:
    base = dict(name="c", inputs=("A",), outputs=("Y",), functions={"Y": "~A"}, netlist=Path("/dev/null"),
                ports=("Y", "A", "VDD", "VSS"))
    base.update(kw)
    return CellModel(**base)


def test_corners_named_like_the_kit():
    assert [c.kit_lib for c in parse_corners("typ,slow,fast")] == [
        "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib",
        "sg13g2_stdcell_fast_1p32V_m40C.lib"]
    assert (CORNERS["slow"].mos, CORNERS["fast"].mos) == ("mos_ss", "mos_ff")


def test_unknown_corner_lists_known_ones():
    with pytest.raises(SiloopError, match=r"unknown corner 'warm'; known corners: typ, slow, fast"):
        parse_corners("typ,warm")


def test_cli_unknown_corner(capsys):
    assert main(["lib", "--corner", "hot"]) == 1
    err = capsys.readouterr().err
    assert "unknown corner 'hot'" in err and "typ, slow, fast" in err and err.count("\n") == 1


@pytest.mark.parametrize("expr,table", [
    ("~(A | B)", [1, 0, 0, 0]), ("(!S*A0)+(S*A1)", None), ("A ^ B", [0, 1, 1, 0]), ("!(A)", [1, 1, 0, 0]),
    ("!A & B", [0, 1, 0, 0]), ("A B", [0, 0, 0, 1])])
def test_boolexpr(expr, table):
    if table is None:   # a mux: S selects A1
        for s in (0, 1):
            for a0 in (0, 1):
                for a1 in (0, 1):
                    assert evaluate(expr, {"S": s, "A0": a0, "A1": a1}) == (a1 if s else a0)
        assert support(expr) == {"S", "A0", "A1"}
        return
    got = [evaluate(expr, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)]
    assert got == table
    assert [evaluate(to_liberty(expr), {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == table


def test_mux_select_arcs_both_senses():
    m = _model(inputs=("A0", "A1", "S"), outputs=("X",), functions={"X": "(!S*A0)+(S*A1)"},
               ports=("X", "A0", "A1", "S", "VDD", "VSS"))
    got = {(a.pin, a.sense, a.when) for a in arcs.combinational(m)}
    assert got == {("A0", "positive_unate", ""), ("A1", "positive_unate", ""),
                   ("S", "positive_unate", "!A0 & A1"), ("S", "negative_unate", "A0 & !A1")}


def test_tristate_and_flipflop_arcs():
    m = _model(inputs=("A", "TE_B"), outputs=("Z",), functions={"Z": "A"}, three_state={"Z": "TE_B"},
               ports=("Z", "A", "TE_B", "VDD", "VSS"))
    kinds = {(a.pin, a.ttype, a.sense) for a in arcs.all_arcs(m)}
    assert kinds == {("A", "combinational", "positive_unate"),
                     ("TE_B", "three_state_enable", "negative_unate"),
                     ("TE_B", "three_state_disable", "positive_unate")}
    assert arcs.all_arcs(m)[0].side == (("TE_B", 0),)            # data arc with the output enabled
    ff = _model(inputs=("CLK", "D", "RESET_B"), outputs=("Q",), functions={"Q": "IQ"},
                ff=FF(clocked_on="CLK", next_state="D", clear="!RESET_B"),
                ports=("Q", "CLK", "D", "RESET_B", "VDD", "VSS"))
    assert {(a.pin, a.ttype, a.sense) for a in arcs.all_arcs(ff)} == {
        ("CLK", "rising_edge", "non_unate"),
        ("RESET_B", "clear", "positive_unate")}


def test_thresholds_read_from_the_kit():
    thr = from_kit()
    assert (thr.delay, thr.slew_lo, thr.slew_hi, thr.derate) == (0.5, 0.2, 0.8, 1.0)
    assert thr.ramp(0.6e-9) == pytest.approx(1e-9)


def _record() -> dict:
    s, l = [1e-11, 1e-10], [1e-15, 1e-14]
    tab = lambda v: [[v, 2 * v], [3 * v, 4 * v]]
    return {"cell": "t_inv", "key": "0123456789abcdef", "area": 9.6768, "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "~A"},
            "three_state": {}, "ff": None, "clock_pins": [], "grid": {"slews": s, "loads": l}, "cgrid": [],
            "arcs": [{"pin": "A", "out": "Y", "type": "combinational", "sense": "negative_unate", "when": "",
                      "tables": {"cell_rise": tab(1e-11), "cell_fall": tab(2e-11), "rise_transition": tab(3e-11),
                                 "fall_transition": tab(4e-11), "rise_power": tab(1e-15),
                                 "fall_power": tab(2e-15)}}],
            "leakage": [["!A", 4e-11], ["A", 6e-11]], "constraints": {},
            "pin_caps": {"A": {"rise": [3e-15, 2e-15, 4e-15], "fall": [2e-15, 1e-15, 3e-15]}}}


def test_liberty_writer_units_and_parse():
    text = liberty_writer.library(CORNERS["typ"], from_kit(), [_record()])
    lib = parse_liberty(text)
    assert str(lib.args[0]) == "siloop_typ_1p20V_25C"
    cell = lib.get_group("cell", "t_inv")
    assert float(cell["cell_leakage_power"]) == pytest.approx(50.0)           # pW
    pin = cell.get_group("pin", "A")
    assert float(pin["capacitance"]) == pytest.approx(0.0025)                 # pF
    t = cell.get_group("pin", "Y").get_groups("timing")[0]
    assert float(t.get_groups("cell_fall")[0].get_array("values")[1][1]) == pytest.approx(0.08)   # ns
    p = cell.get_group("pin", "Y").get_groups("internal_power")[0]
    assert float(p.get_groups("fall_power")[0].get_array("values")[0][0]) == pytest.approx(0.002)  # pJ


def test_provenance_line_catches_an_edit_and_names_the_inputs():
    from siloop.errors import SiloopError
    from siloop.charlib import provenance
    from siloop.charlib.merge import split
    text = liberty_writer.library(CORNERS["typ"], from_kit(), [_record()])
    group = split(text)[1]["t_inv"]
    key, recorded, now = provenance.read(group)
    assert key == "0123456789abcdef" and recorded == now
    edited = group.replace("0.08", "0.08001", 1)          # one number in the last digit
    assert edited != group and provenance.read(edited)[1] != provenance.read(edited)[2]
    with pytest.raises(SiloopError, match="no provenance"):
        provenance.read(group.replace("/* siloop lib", "/* lib"))
    with pytest.raises(SiloopError, match="no input key"):
        liberty_writer.library(CORNERS["typ"], from_kit(), [dict(_record(), key="")])


def test_update_merge_replaces_only_the_named_cells():
    from siloop.errors import SiloopError
    from siloop.charlib.merge import merge, split
    head = "library (x) {\n  time_unit : \"1ns\";\n"
    old = head + "  cell (a) {\n    area : 1;\n  }\n  cell (b) {\n    area : 2;\n  }\n}\n"
    new = head + "  cell (b) {\n    area : 5;\n  }\n  cell (c) {\n    area : 7;\n  }\n}\n"
    out = merge(old, new, ["a", "b", "c"])
    _, cells = split(out)
    assert list(cells) == ["a", "b", "c"]
    assert "area : 1;" in cells["a"] and "area : 5;" in cells["b"] and "area : 7;" in cells["c"]
    assert out.endswith("  }\n}\n")
    with pytest.raises(SiloopError):
        merge(old, new.replace("1ns", "1ps"), ["a", "b", "c"])
