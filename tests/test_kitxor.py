"""Spec CI item 7 (siloop.verify.kitxor): no cell of ours equals a kit cell in Activ, GatPoly, Metal1.

Every catalogue cell must stay at or above the 10 % XOR limit against every kit cell; kit cells
renamed into our library (as drawn, MY, MX, R180, or shifted so that only the upper-right corners
meet) must fall below it; the limit itself, the minimum (not maximum) and the orientation names
are pinned on hand-made rectangles; broken inputs give one-line SiloopErrors.
"""

import klayout.db as db
import pytest

from siloop import build, cells
from siloop.errors import SiloopError
from siloop.layers import layer
from siloop.verify import kitxor


def rects(*boxes):
    """Three regions (Activ, GatPoly, Metal1), each one box (x0, y0, x1, y1) or empty (None)."""
    return [db.Region(db.Box(*b)) if b else db.Region() for b in boxes]


def shapes_of(gds, top):
    ly = db.Layout()
    ly.read(str(gds))
    return kitxor.cell_shapes(ly, ly.cell(top))


def direct_ratio(c: kitxor.Shapes, k: kitxor.Shapes, orientation: str, corner: str) -> float:
    """The ratio of one placement straight from KLayout's XOR and OR (no AND identity, no bound)."""
    t = kitxor.ORIENTS[orientation]
    kb = k.box.transformed(t)
    pick = lambda b: (b.left if corner.endswith("left") else b.right,         # noqa: E731
                      b.bottom if corner.startswith("lower") else b.top)
    (cx, cy), (kx, ky) = pick(c.box), pick(kb)
    xor = union = 0
    for cr, kr in zip(c.regions, k.regions):
        placed = kr.transformed(t).moved(cx - kx, cy - ky)
        xor += (cr ^ placed).area()
        union += (cr | placed).area()
    return xor / union


@pytest.fixture(scope="module")
def ours():
    build.build("all", quiet=True)
    return {n: kitxor.closest(build.cell_dir(n) / f"{n}.gds", n) for n in cells.catalogue()}


def test_every_cell_passes(ours):
    res = ours
    kit = kitxor.kit_shapes()
    for c in res.values():
        print(f"{c.cell:12} {c.kit_cell:20} {c.orientation:5} {c.corner:12} {c.ratio:.4f}")
    assert set(res) == set(cells.catalogue()) and len(kit) > 50
    for name, c in res.items():
        assert c.cell == name and c.kit_cell in kit
        assert c.orientation in kitxor.ORIENTS and c.corner in kitxor.CORNERS
        assert c.ratio >= kitxor.LIMIT and not c.failed, c


@pytest.mark.parametrize("name", ["sl_inv_1", "sl_dff_1", "sl_fill_1"])
def test_reported_ratio_is_the_xor_of_that_placement(ours, name):
    c = ours[name]
    cell = shapes_of(build.cell_dir(name) / f"{name}.gds", name)
    direct = direct_ratio(cell, kitxor.kit_shapes()[c.kit_cell], c.orientation, c.corner)
    assert direct == pytest.approx(c.ratio, rel=1e-12)


def test_least_ratio_is_exact_despite_the_bound(ours):
    """Brute force for one cell: every kit cell, 16 placements, KLayout XOR and OR each time."""
    cell = shapes_of(build.cell_dir("sl_nor2_1") / "sl_nor2_1.gds", "sl_nor2_1")
    brute = min(direct_ratio(cell, k, o, corner) for k in kitxor.kit_shapes().values()
                for o in kitxor.ORIENTS for corner in kitxor.CORNERS)
    assert brute == pytest.approx(ours["sl_nor2_1"].ratio, rel=1e-12)


@pytest.mark.parametrize("kit_cell, as_name, mirrored, orientation", [
    ("sg13g2_inv_1", "sl_inv_1", False, "R0"), ("sg13g2_inv_1", "sl_inv_1", True, "MY"),
    ("sg13g2_nand2_1", "sl_nor2_1", False, "MX"), ("sg13g2_nand2_1", "sl_nor2_1", False, "R180")])
def test_kit_cell_copy_fails(tmp_path, kit_cell, as_name, mirrored, orientation):
    gds = kitxor.kit_cell_copy(kit_cell, as_name, tmp_path / "copy.gds", mirrored=mirrored,
                               orientation="R0" if mirrored else orientation)
    c = kitxor.closest(gds, as_name)
    assert c.failed and c.ratio < 1e-9
    assert (c.cell, c.kit_cell, c.orientation, c.corner) == (as_name, kit_cell, orientation, "lower-left")
    kb = kitxor.kit_shapes()[kit_cell].box
    assert shapes_of(gds, as_name).box == db.Box(0, 0, kb.width(), kb.height())   # at our origin


def test_only_upper_right_aligned_still_fails(tmp_path):
    src = kitxor.kit_cell_copy("sg13g2_inv_1", "sl_inv_1", tmp_path / "copy.gds")
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell("sl_inv_1")
    kb = kitxor.kit_shapes()["sg13g2_inv_1"].box
    top.transform(db.Trans(480, 5040 - kb.height()))               # into a wider, 5.04 um frame
    ly.clear_layer(ly.layer(*kitxor.kit_boundary_layer()))
    top.shapes(ly.layer(*layer("prBoundary"))).insert(db.Box(0, 0, kb.width() + 480, 5040))
    gds = tmp_path / "shifted.gds"
    ly.write(str(gds))
    c = kitxor.closest(gds, "sl_inv_1")
    assert c.failed and c.ratio < 1e-9
    assert (c.kit_cell, c.orientation, c.corner) == ("sg13g2_inv_1", "R0", "upper-right")
    cell, kit = shapes_of(gds, "sl_inv_1"), kitxor.kit_shapes()["sg13g2_inv_1"]
    for corner in ("lower-left", "lower-right", "upper-left"):     # the other corners would pass it
        assert direct_ratio(cell, kit, "R0", corner) >= kitxor.LIMIT


@pytest.mark.parametrize("short, ratio, failed", [(703, 0.099, True), (700, 0.100, False)])
def test_limit_just_past_and_just_inside(short, ratio, failed):
    """union 3e6 dbu^2 over three layers; K's Metal1 is 1000 x `short`: xor 297000 or 300000."""
    cell = rects((0, 0, 1000, 1000), (0, 0, 1000, 1000), (0, 0, 1000, 1000))
    kit = {"k": rects((0, 0, 1000, 1000), (0, 0, 1000, 1000), (0, 0, 1000, short))}
    c = kitxor.closest_among(cell, kit, "c")
    assert c.ratio == ratio and c.failed is failed and c.kit_cell == "k"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_least_not_greatest(order, names):
    cell = rects((0, 0, 1000, 1000), None, None)
    near, far = names                                   # ratios 0.3 and 0.5
    pool = {near: rects((0, 0, 1000, 700), None, None), far: rects((0, 0, 1000, 500), None, None)}
    c = kitxor.closest_among(cell, {n: pool[n] for n in order}, "c")
    assert c.kit_cell == near and c.ratio == pytest.approx(0.3) and not c.failed


@pytest.mark.parametrize("square, orientation", [
    ((0, 800, 200, 1000), "MX"), ((800, 0, 1000, 200), "MY"), ((800, 800, 1000, 1000), "R180")])
def test_orientation_names(square, orientation):
    """C has a Metal1 square at its lower-left; K has it where only `orientation` brings it back."""
    cell = rects((0, 0, 1000, 1000), None, (0, 0, 200, 200))
    c = kitxor.closest_among(cell, {"k": rects((0, 0, 1000, 1000), None, square)}, "c")
    assert (c.orientation, c.ratio, c.failed) == (orientation, 0.0, True)


def _one_line(exc):
    assert "\n" not in str(exc.value)


def test_garbled_input(tmp_path):
    copy = kitxor.kit_cell_copy("sg13g2_inv_1", "sl_inv_1", tmp_path / "copy.gds")
    with pytest.raises(SiloopError, match="no cell sl_nor2_1") as e:
        kitxor.closest(copy, "sl_nor2_1")
    _one_line(e)
    ly = db.Layout()
    top = ly.create_cell("sl_blank")
    top.shapes(ly.layer(*layer("prBoundary"))).insert(db.Box(0, 0, 480, 5040))
    top.shapes(ly.layer(*layer("Metal2"))).insert(db.Box(0, 0, 480, 5040))
    ly.write(str(tmp_path / "blank.gds"))
    with pytest.raises(SiloopError, match="none of Activ, GatPoly, Metal1") as e:
        kitxor.closest(tmp_path / "blank.gds", "sl_blank")
    _one_line(e)
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a GDS stream" * 8)
    for kit, what in ((tmp_path / "missing.gds", "not found"), (junk, "cannot read")):
        with pytest.raises(SiloopError, match=what) as e:
            kitxor.closest(copy, "sl_inv_1", kit=kit)
        _one_line(e)
        with pytest.raises(SiloopError, match=what):
            kitxor.kit_cell_copy("sg13g2_inv_1", "sl_inv_1", tmp_path / "x.gds", kit=kit)
    with pytest.raises(SiloopError, match="cannot read GDS"):
        kitxor.closest(junk, "sl_inv_1")
    with pytest.raises(SiloopError, match="no cell sg13g2_nope"):
        kitxor.kit_cell_copy("sg13g2_nope", "sl_inv_1", tmp_path / "x.gds")
    with pytest.raises(SiloopError, match="orientation"):
        kitxor.kit_cell_copy("sg13g2_inv_1", "sl_inv_1", tmp_path / "x.gds", orientation="R90")
    with pytest.raises(SiloopError, match="no kit cells"):
        kitxor.closest_among(rects((0, 0, 10, 10), None, None), {}, "c")
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("short, found", [(703, True), (700, False)])
def test_verdict_only_search_just_past_and_just_inside(short, found):
    """``within=LIMIT`` (the damage matrix's verdict on a copy) finds a kit cell at 9.9 % and none
    at exactly 10 %, and agrees with the full search."""
    cell = rects((0, 0, 1000, 1000), (0, 0, 1000, 1000), (0, 0, 1000, 1000))
    kit = {"k": rects((0, 0, 1000, 1000), (0, 0, 1000, 1000), (0, 0, 1000, short)),
           "far": rects((0, 0, 1000, 500), None, None)}
    c = kitxor.closest_among(cell, kit, "c", within=kitxor.LIMIT)
    full = kitxor.closest_among(cell, kit, "c")
    assert (c is not None) is found is full.failed
    if found:
        assert (c.kit_cell, c.ratio) == ("k", full.ratio)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_verdict_only_search_takes_the_least(order):
    """Two kit cells both within the limit (ratios 0.05 and 0.08): the least is returned in both orders."""
    cell = rects((0, 0, 1000, 1000), None, None)
    pool = {"a": rects((0, 0, 1000, 950), None, None), "b": rects((0, 0, 1000, 920), None, None)}
    c = kitxor.closest_among(cell, {n: pool[n] for n in order}, "c", within=kitxor.LIMIT)
    assert c.kit_cell == "a" and c.ratio == pytest.approx(0.05)


def test_verdict_only_search_on_a_cell_and_a_kit_copy(tmp_path, ours):
    """Our sl_inv_1: no kit cell within 10 %; the kit's inv_1 written as sl_inv_1: found, at 0."""
    assert kitxor.closest(build.cell_dir("sl_inv_1") / "sl_inv_1.gds", "sl_inv_1", within=kitxor.LIMIT) is None
    gds = kitxor.kit_cell_copy("sg13g2_inv_1", "sl_inv_1", tmp_path / "copy.gds", mirrored=True)
    c = kitxor.closest(gds, "sl_inv_1", within=kitxor.LIMIT)
    assert c is not None and c.kit_cell == "sg13g2_inv_1" and c.ratio < 1e-9
