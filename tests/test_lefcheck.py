"""siloop.verify.lefcheck: our LEF-vs-GDS check, on the committed lib/siloop.lef and every built cell.

The committed LEF passes on all cells; the "pin moved off its shape" damage fails on exactly the
cell it was applied to; every term has a just-past / exact twin (pin RECT, OBS RECT, SIZE, ORIGIN),
a pin moved onto another net or onto the wrong layer is named as such; garbled LEFs, a cell
missing from the LEF or from the GDS raise SiloopError.  Damaged LEFs are edited copies of the
committed text written to tmp_path; hand-written snippets live in tests/cases/lefcheck/.
"""

import re
from pathlib import Path

import gdstk
import pytest

from siloop import build
from siloop.cells import catalogue
from siloop.errors import SiloopError
from siloop.layers import layer, lvs_label_layer
from siloop.paths import LIB_DIR
from siloop.verify import lefcheck

LEF = LIB_DIR / "siloop.lef"
CASES = Path(__file__).parent / "cases" / "lefcheck"
NAMES = list(catalogue())
NOR = "sl_nor2_1"
PIN_A = "RECT 0.615 1.42 0.825 3.2 ;"          # sl_nor2_1 pin A, exactly its drawn Metal1 line


@pytest.fixture(scope="module")
def cells():
    names = build.build("all", quiet=True)
    return {n: build.cell_dir(n) / f"{n}.gds" for n in names}


@pytest.fixture(scope="module")
def text():
    return LEF.read_text()


def site_width(text: str) -> float:
    body = re.search(r"^SITE (\S+)\n(.*?)^END \1$", text, re.M | re.S)[2]
    return float(re.search(r"SIZE (\S+) BY", body)[1])


def edit(text: str, cell: str, old: str, new: str) -> str:
    """``text`` with the one occurrence of ``old`` inside MACRO ``cell`` replaced by ``new``."""
    a = text.index(f"\nMACRO {cell}\n")
    b = text.index(f"\nEND {cell}\n", a)
    assert text[a:b].count(old) == 1, old
    return text[:a] + text[a:b].replace(old, new) + text[b:]


def run(tmp_path, text, cells, only=(NOR,)):
    lef = tmp_path / "damaged.lef"
    lef.write_text(text)
    return lefcheck.check(lef, {n: cells[n] for n in only})


def rect(b) -> str:
    return "RECT " + " ".join(f"{round(v, 3):g}" for v in b) + " ;"


def grown(line: str, side: int, d: float) -> str:
    b = [float(v) for v in line.split()[1:5]]
    b[side] += -d if side < 2 else d            # 0 left, 1 bottom grow down/left; 2 right, 3 top
    return rect(b)


# ---------------------------------------------------------------- the committed LEF

def test_committed_lef_passes_on_every_built_cell(cells):
    macros = lefcheck.read_lef(LEF)
    assert len(cells) == 26 and sorted(macros) == sorted(cells) == sorted(NAMES)
    result = lefcheck.check(LEF, cells)
    assert sorted(result) == sorted(cells)
    assert {n: p for n, p in result.items() if p} == {}


def test_read_lef_reads_pins_obs_size(text):
    m = lefcheck.read_lef(text)["sl_mux2_1"]
    assert m.size == (5.76, 5.04) and m.origin == (0.0, 0.0)
    assert list(m.pins) == ["X", "A0", "A1", "S", "VDD", "VSS"]
    assert {ln for ln, _ in m.pins["S"]} == {"Metal1", "Metal2", "Via1"}
    assert m.use["VDD"] == "POWER" and ("Metal2", (0.795, 1.465, 5.53, 1.665)) in m.obs


# ---------------------------------------------------------------- the LEF damage, on every cell

@pytest.mark.parametrize("name", NAMES)
def test_moved_pin_rect_fails_that_cell_only(name, text, cells, tmp_path):
    step = site_width(text)
    assert step == 0.48
    new, what = lefcheck.move_pin_rect(text, name, step)
    old_lines, new_lines = text.splitlines(keepends=True), new.splitlines(keepends=True)
    changed = [i for i, (a, b) in enumerate(zip(old_lines, new_lines)) if a != b]
    assert len(old_lines) == len(new_lines) and len(changed) == 1
    pin = re.fullmatch(r"pin (\S+) RECT .* moved [+-]0\.48 um", what)[1]
    result = run(tmp_path, new, cells, only=NAMES)
    assert {n for n, p in result.items() if p} == {name}
    assert len(result[name]) == 1 and f"{name} pin {pin} RECT" in result[name][0]


def test_move_pin_rect_turns_back_off_its_own_net():
    old = (CASES / "wide_pin.lef").read_text()
    new, what = lefcheck.move_pin_rect(old, "lc_wide", 0.48)
    assert what == "pin A RECT 0.615 1.42 0.825 3.2 moved -0.48 um"
    assert new == old.replace("RECT 0.615 1.42 0.825 3.2 ;", "RECT 0.135 1.42 0.345 3.2 ;")


def test_move_pin_rect_refuses(text):
    with pytest.raises(SiloopError, match="no MACRO sl_nope"):
        lefcheck.move_pin_rect(text, "sl_nope", 0.48)
    with pytest.raises(SiloopError, match="lc_nopins has no pin RECT"):
        lefcheck.move_pin_rect((CASES / "nopins.lef").read_text(), "lc_nopins", 0.48)


# ---------------------------------------------------------------- twins: just past fails, exact passes

@pytest.mark.parametrize("side", range(4))
@pytest.mark.parametrize("cell,pin,line", [
    (NOR, "A", PIN_A),                                        # a labelled Metal1 line
    (NOR, "VDD", "RECT 0 4.84 2.4 5.24 ;"),                   # the rail, merged with its stubs
    ("sl_mux2_1", "S", "RECT 0.225 3.475 4.15 3.675 ;"),      # Metal2, on the net through Via1
])
def test_pin_rect_grown_past_its_shape(cell, pin, line, side, text, cells, tmp_path):
    exact = run(tmp_path, edit(text, cell, line, grown(line, side, 0.0)), cells, only=[cell])
    past = run(tmp_path, edit(text, cell, line, grown(line, side, 0.001)), cells, only=[cell])
    assert exact == {cell: []}
    (msg,) = past[cell]
    assert msg.startswith(f"{cell} pin {pin} RECT ({grown(line, side, 0.001)[5:-2]}) on ")
    assert f"of net {pin} (on no drawn" in msg


OBS_LINE = "RECT 0.585 0 0.795 1.15 ;"        # sl_nor2_1 OBS: a VSS stub standing on the rail


@pytest.mark.parametrize("side", [0, 2, 3])
def test_obs_rect_grown_past_its_shape(side, text, cells, tmp_path):
    assert run(tmp_path, edit(text, NOR, OBS_LINE, grown(OBS_LINE, side, 0.0)), cells) == {NOR: []}
    past = grown(OBS_LINE, side, 0.001)
    assert run(tmp_path, edit(text, NOR, OBS_LINE, past), cells) == {
        NOR: [f"{NOR} OBS RECT ({past[5:-2]}) on Metal1: not on drawn Metal1"]}


def test_obs_rect_grown_onto_the_rail_passes(text, cells, tmp_path):
    # OBS is any net: 0.001 down lies on the drawn VSS rail, so it still passes
    assert run(tmp_path, edit(text, NOR, OBS_LINE, grown(OBS_LINE, 1, 0.001)), cells) == {NOR: []}


@pytest.mark.parametrize("size,ok", [("2.4 BY 5.04", True), ("2.405 BY 5.04", False),
                                     ("2.4 BY 5.045", False), ("2.395 BY 5.04", False)])
def test_size_is_the_boundary(size, ok, text, cells, tmp_path):
    result = run(tmp_path, edit(text, NOR, "SIZE 2.4 BY 5.04 ;", f"SIZE {size} ;"), cells)[NOR]
    assert result == [] if ok else (len(result) == 1 and f"SIZE {size} (ORIGIN 0 0)" in result[0])


def test_origin_moves_the_size_box(text, cells, tmp_path):
    result = run(tmp_path, edit(text, NOR, "ORIGIN 0 0 ;", "ORIGIN 0.005 0 ;"), cells)[NOR]
    assert len(result) == 1 and "is (-0.005 0 2.395 5.04), cell boundary is (0 0 2.4 5.04)" in result[0]


def origin_gds(tmp_path, x0=-480):
    """lc_origin of cases/lefcheck/origin.lef: boundary from x0 nm, pin A's Metal1 line labelled."""
    cell = gdstk.Cell("lc_origin")
    cell.add(gdstk.rectangle((x0 / 1000, 0), (0.48, 5.04), *layer("prBoundary")),
             gdstk.rectangle((-0.3, 1.42), (-0.09, 3.2), *layer("Metal1")),
             gdstk.Label("A", (-0.195, 2.31), layer=lvs_label_layer("Metal1")[0],
                         texttype=lvs_label_layer("Metal1")[1]))
    lib = gdstk.Library("lc", unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(tmp_path / "lc_origin.gds")
    return tmp_path / "lc_origin.gds"


@pytest.mark.parametrize("x0,ok", [(-480, True), (-475, False), (0, False)])
def test_origin_case_read_from_file(x0, ok, tmp_path):
    result = lefcheck.check(CASES / "origin.lef", {"lc_origin": origin_gds(tmp_path, x0)})
    assert result == {"lc_origin": []} if ok else "cell boundary is" in result["lc_origin"][0]


# ---------------------------------------------------------------- wrong net, wrong layer

def test_pin_rect_on_another_net(text, cells, tmp_path):
    result = run(tmp_path, edit(text, NOR, PIN_A, "RECT 1.575 1.42 1.785 3.2 ;"), cells)
    assert result == {NOR: [f"{NOR} pin A RECT (1.575 1.42 1.785 3.2) on Metal1: "
                            "not on drawn Metal1 of net A (on net B)"]}


def test_pin_rect_on_the_wrong_layer(text, cells, tmp_path):
    old = f"LAYER Metal1 ;\n        {PIN_A}"
    result = run(tmp_path, edit(text, NOR, old, old.replace("Metal1", "Metal2")), cells)
    assert result == {NOR: [f"{NOR} pin A RECT (0.615 1.42 0.825 3.2) on Metal2: "
                            "not on drawn Metal2 of net A (net A is drawn there on Metal1)"]}


def test_pin_rect_on_an_unlabelled_shape(text, cells, tmp_path):
    # sl_mux2_1's OBS line 5.28..5.49 is an internal net: no label names it
    result = run(tmp_path, edit(text, "sl_mux2_1", "RECT 4.455 1.42 4.665 3.2 ;",
                                "RECT 5.28 1.42 5.49 3.2 ;"), cells, only=["sl_mux2_1"])
    assert result["sl_mux2_1"] == ["sl_mux2_1 pin X RECT (5.28 1.42 5.49 3.2) on Metal1: "
                                   "not on drawn Metal1 of net X (on drawn Metal1 of no labelled net)"]


# ---------------------------------------------------------------- garbled input: SiloopError

def cut_after(text, cell, marker):
    a = text.index(f"\nMACRO {cell}\n")
    return text[:text.index(marker, a) + len(marker)]


@pytest.mark.parametrize("garble,match", [
    (lambda t: cut_after(t, NOR, "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"),
     "ends inside MACRO sl_nor2_1 > PIN A > PORT"),
    (lambda t: cut_after(t, NOR, "  OBS\n"), "ends inside MACRO sl_nor2_1 > OBS"),
    (lambda t: cut_after(t, NOR, "  END VSS\n"), r"ends inside MACRO sl_nor2_1 \(unterminated\)"),
    (lambda t: cut_after(t, NOR, "RECT 0.615 1.42 0.8"), "';' missing: 'RECT 0.615 1.42 0.8'"),
    (lambda t: edit(t, NOR, "  SITE siloop_site ;\n", "  SITE siloop_site ;\n  FROBNICATE the pins ;\n"),
     "not understood in MACRO: 'FROBNICATE the pins ;'"),
    (lambda t: edit(t, NOR, "  PIN B\n", "  PIN B\n    bits of a mail here\n"), "not understood in PIN"),
    (lambda t: edit(t, NOR, PIN_A, "RECT 0.615 1.42 0.825 ;"), "4 numbers expected"),
    (lambda t: edit(t, NOR, PIN_A, "RECT 0.615 1.42 0.825 3.2 4 ;"), "4 numbers expected"),
    (lambda t: edit(t, NOR, PIN_A, "RECT 0.615 1.42 0.825 x ;"), "4 numbers expected"),
    (lambda t: edit(t, NOR, PIN_A, "RECT 0.615 1.42 0.615 3.2 ;"), "RECT has no area"),
    (lambda t: edit(t, NOR, "    PORT\n      LAYER Metal1 ;\n        " + PIN_A, "    PORT\n        " + PIN_A),
     "RECT before any LAYER"),
    (lambda t: edit(t, NOR, "  SIZE 2.4 BY 5.04 ;\n", ""), "MACRO sl_nor2_1 has no SIZE"),
    (lambda t: edit(t, NOR, "  PIN B\n", "  PIN A\n"), "PIN defined twice"),
    (lambda t: edit(t, NOR, "  END A\n", ""), "not understood in PIN: 'PIN B'"),
    (lambda t: t.replace("  END\nEND sl_nor2_1\n", "END sl_nor2_1\n"), "does not close OBS: 'END sl_nor2_1'"),
    (lambda t: edit(t, NOR, "SIZE 2.4 BY 5.04 ;", "SIZE 2.4 5.04 ;"), "SIZE w BY h expected"),
    (lambda t: edit(t, NOR, "FOREIGN sl_nor2_1 0 0 ;", "FOREIGN sl_nor2_1 0.48 0 ;"),
     "only FOREIGN offset 0 0"),
])
def test_garbled_lef_raises(garble, match, text, cells, tmp_path):
    with pytest.raises(SiloopError, match=match):
        run(tmp_path, garble(text), cells)


def test_pin_missing_or_empty_in_the_lef(text, cells, tmp_path):
    a = text.index("  PIN B\n", text.index(f"MACRO {NOR}\n"))
    b = text.index("  END B\n", a) + len("  END B\n")
    assert run(tmp_path, text[:a] + text[b:], cells) == {NOR: [f"{NOR}: label B in cell {NOR} has no PIN"]}
    port = text[text.index("    PORT\n", a):text.index("    END\n", a) + len("    END\n")]
    no_port = text[:a] + text[a:b].replace(port, "") + text[b:]
    assert run(tmp_path, no_port, cells) == {NOR: [f"{NOR} pin B: no RECT"]}


def test_read_lef_takes_a_path_a_name_or_text(text, tmp_path):
    assert lefcheck.read_lef(LEF).keys() == lefcheck.read_lef(str(LEF)).keys() == lefcheck.read_lef(text).keys()
    with pytest.raises(SiloopError, match="LEF not found"):
        lefcheck.read_lef(tmp_path / "none.lef")


def test_cell_missing_from_the_lef(text, cells, tmp_path):
    a = text.index(f"MACRO {NOR}\n")
    b = text.index(f"END {NOR}\n") + len(f"END {NOR}\n")
    with pytest.raises(SiloopError, match=f"no MACRO for cell\\(s\\) {NOR}"):
        run(tmp_path, text[:a] + text[b:], cells, only=NAMES)


def test_cell_missing_from_the_gds(cells):
    with pytest.raises(SiloopError, match=f"MACRO {NOR}: no cell {NOR} in sl_inv_1.gds"):
        lefcheck.check(LEF, {NOR: cells["sl_inv_1"]})
