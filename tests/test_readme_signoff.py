"""README.md's figures in "How a cell is signed off" are those of what was built.

The abutment pair array: the cells, the rows, the instances placed, and the construction's node
counts that explain them, each counted in the GDS with KLayout's own reader (not siloop.abut's),
the node counts worked out from the cells and rows counted there. The batch: its layouts, the
members' spacing and the kit rule that spacing clears, read from the sign-off batch's manifest.

The figures are read from the README, never taken from what they describe: a README copy with one
figure one off (the 2,705 instances once stated among them) fails on that figure alone; arrays of
other row counts and of other cell sets fail the committed README and pass a copy stating their
own figures; a copy of src/siloop with a deliberate test bug (tests/cases/abut_faults) fails it;
a README without the figures, and an array that cannot be read, fail rather than pass.
"""

from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

import srccopy
from siloop.abut import ROWS, coverage, pair_array
from siloop.build import BUILD, build, cell_dir
from siloop.cells import catalogue
from siloop.layers import layer
from siloop.signoff import ARRAY

REPO = Path(__file__).resolve().parents[1]
README = (REPO / "README.md").read_text()
FAULTS = REPO / "tests" / "cases" / "abut_faults"
NAMES = list(catalogue())
WORDS = ["zero", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"]

# Each figure of the bullet, by the words around it (group 1: the figure as written).
FIGURES = {
    "cells": r"every ordered pair of the (\d[\d,]*) cells",
    "rows": r"in (\w+) rows sharing",
    "instances": r"(\d[\d,]*)\s+instances",
    "nodes": r"over the (\d[\d,]*) nodes",
    "sequence": r"(\d[\d,]*) nodes long",
    "pairs": r"\((\d[\d,]* x \d[\d,]*) ordered pairs",
    "repeated": r"\((\d[\d,]*) more\)",
}


def section(readme: str) -> str:
    """The README's sign-off section (ValueError: there is none)."""
    sec = re.search(r"^## How a cell is signed off.*?(?=^## )", readme, re.M | re.S)
    if not sec:
        raise ValueError("README.md: no section 'How a cell is signed off'")
    return sec[0]


BULLET = re.compile(r"^- abutment:.*?(?=^- |^\S|\Z)", re.M | re.S)


def bullet(readme: str) -> str:
    """The abutment bullet of the README's sign-off section, on one line (ValueError: there is none)."""
    b = BULLET.search(section(readme))
    if not b:
        raise ValueError("README.md: no abutment bullet in 'How a cell is signed off'")
    return " ".join(b[0].split())


def _number(field: str, text: str) -> int:
    t = text.replace(",", "")
    if field == "rows" and t in WORDS:
        return WORDS.index(t)
    if field == "pairs":
        a, b = t.split(" x ")
        return int(a) * int(b)
    if not t.isdigit():
        raise ValueError(f"README.md abutment bullet: {field} is {text!r}, not a count")
    return int(t)


def claim(readme: str) -> dict[str, int]:
    """Every figure of the bullet, each found exactly once (ValueError otherwise)."""
    text = bullet(readme)
    got = {}
    for field, rx in FIGURES.items():
        found = re.findall(rx, text)
        if len(found) != 1:
            raise ValueError(f"README.md abutment bullet: {field} found {len(found)} times")
        got[field] = _number(field, found[0])
    return got


def counted(gds: Path, top: str) -> dict[str, int]:
    """Instances, cells and rows (the distinct prBoundary bottoms) of ``top``, read with KLayout."""
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no array")
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    li = ly.find_layer(*layer("prBoundary"))
    insts, names, bottoms = 0, set(), set()
    for inst in cell.each_inst():
        box = inst.dbbox(li) if li is not None else kdb.DBox()
        if box.empty():
            raise ValueError(f"{gds}: {inst.cell.name} has no prBoundary")
        insts += inst.cell_inst.size()
        names.add(inst.cell.name)
        bottoms.add(round(box.bottom, 3))
    return {"instances": insts, "cells": len(names), "rows": len(bottoms)}


def own_figures(n: int, rows: int) -> dict[str, int]:
    """The figures an array of ``n`` cells in ``rows`` rows holds, worked out from the construction
    abut.py's docstring states (not from its code)."""
    return {"cells": n, "rows": rows, "instances": (2 * n) ** 2 + rows, "nodes": 2 * n,
            "sequence": (2 * n) ** 2 + 1, "pairs": (2 * n) ** 2, "repeated": rows - 1}


def mismatches(stated: dict[str, int], gds: Path, top: str) -> list[str]:
    """Each figure the README states that the array does not hold; and the array's instance count
    against the construction (a sequence of (2n)**2 + 1 nodes, one more per row after the first)."""
    got = counted(gds, top)
    built = own_figures(got["cells"], got["rows"])
    want = {**built, "instances": got["instances"]}
    out = [f"{f}: README {stated[f]}, array {want[f]}" for f in FIGURES if stated[f] != want[f]]
    if got["instances"] != built["instances"]:
        out.append(f"construction: {got['instances']} instances, not {built['sequence']} + {got['rows']} - 1")
    return out


def batch_mismatches(readme: str, manifest) -> list[str]:
    """The section's batch figures against a batch manifest: the layouts (a figure given "about"
    is the count rounded to ten, halves up), the members' spacing and the kit rule it clears."""
    text = " ".join(section(readme).split())
    found = {f: re.findall(rx, text) for f, rx in (
        ("layouts", r"\(about (\d[\d,]*) layouts\)"), ("gap", r"members stand (\d+(?:\.\d+)?) um apart"),
        ("reach", r"checks without density \((\S+), \"[^\"]*\", (\d+(?:\.\d+)?) um"))}
    for f, v in found.items():
        if len(v) != 1:
            raise ValueError(f"README.md sign-off section: {f} found {len(v)} times")
    out = []
    if int(found["layouts"][0].replace(",", "")) != (len(manifest.members) + 5) // 10 * 10:
        out.append(f"layouts: README about {found['layouts'][0]}, batch {len(manifest.members)}")
    if float(found["gap"][0]) != manifest.gap:
        out.append(f"gap: README {found['gap'][0]} um, batch {manifest.gap:g} um")
    rule, um = found["reach"][0]
    if f"{rule} {float(um):g} um" != manifest.reach:
        out.append(f"reach: README {rule} {um} um, batch {manifest.reach}")
    return out


def stating(readme: str, field: str, value: int) -> str:
    """``readme`` with the bullet's ``field`` written as ``value`` (and nothing else changed)."""
    sec = BULLET.search(readme)
    if field == "rows":
        text = WORDS[value]
    elif field == "pairs":
        text = f"{int(round(value ** 0.5))} x {int(round(value ** 0.5))}"
    else:
        text = f"{value:,}"
    new, k = re.subn(FIGURES[field].replace(" ", r"\s+"),
                     lambda m: m[0][:m.start(1) - m.start(0)] + text + m[0][m.end(1) - m.start(0):],
                     sec[0])
    assert k == 1, field
    return readme.replace(sec[0], new)


def stating_all(readme: str, figures: dict[str, int]) -> str:
    for f, v in figures.items():
        readme = stating(readme, f, v)
    return readme


@pytest.fixture(scope="module")
def cells():
    build("all", quiet=True)
    return {n: cell_dir(n) / f"{n}.gds" for n in NAMES}


@pytest.fixture(scope="module")
def array(cells, tmp_path_factory):
    return pair_array(cells, tmp_path_factory.mktemp("abut") / "a.gds", ARRAY)


def test_readme_states_the_array_the_product_builds(array):
    stated = claim(README)
    assert stated["cells"] == len(NAMES) and stated["rows"] == ROWS
    assert mismatches(stated, array, ARRAY) == []


@pytest.mark.slow
def test_readme_states_the_signed_off_batch(signoff):
    """The array the sign-off batch ran the kit DRC on (build/abut/sl_abut.gds), as the issue
    counted it; and the section's figures for the batch itself, read from its manifest."""
    assert not signoff.verdict("kit_drc", ARRAY).failed
    assert mismatches(claim(README), BUILD / "abut" / f"{ARRAY}.gds", ARRAY) == []
    m = signoff.batch.manifest
    assert len(m.members) > 400 and m.gap > 0 and m.reach
    assert batch_mismatches(README, m) == []


@pytest.mark.parametrize("members, gap, reach, bad", [
    (520, 160.0, "LBE.d 150 um", []), (515, 160.0, "LBE.d 150 um", []), (524, 160.0, "LBE.d 150 um", []),
    (514, 160.0, "LBE.d 150 um", ["layouts"]), (525, 160.0, "LBE.d 150 um", ["layouts"]),
    (520, 159.0, "LBE.d 150 um", ["gap"]), (520, 161.0, "LBE.d 150 um", ["gap"]),
    (520, 160.0, "LBE.d 151 um", ["reach"]), (520, 160.0, "LBE.c 150 um", ["reach"]),
    (600, 170.0, "M1.b 160 um", ["layouts", "gap", "reach"]),
])
def test_batch_figures_against_planted_manifests(members, gap, reach, bad):
    """The committed section states about 520 layouts 160 um apart, clearing LBE.d's 150 um: a
    manifest holding those passes, one a member or um past each passes or fails as its figure says."""
    from types import SimpleNamespace
    m = SimpleNamespace(members=[object()] * members, gap=gap, reach=reach)
    assert [x.split(":")[0] for x in batch_mismatches(README, m)] == bad


@pytest.mark.parametrize("cut", ["(about 520 layouts)", "160 um apart", "(LBE.d,"])
def test_batch_figures_missing_cannot_be_judged(cut):
    from types import SimpleNamespace
    assert README.count(cut) == 1
    with pytest.raises(ValueError):
        batch_mismatches(README.replace(cut, ""), SimpleNamespace(members=[], gap=160.0, reach="LBE.d 150 um"))


@pytest.mark.parametrize("field, delta", [
    ("instances", -3),                # the sequence's length, once stated as the instances
    ("instances", -1), ("instances", 1), ("cells", -1), ("cells", 1), ("rows", -1), ("rows", 1),
    ("nodes", -1), ("nodes", 1), ("sequence", -1), ("sequence", 1), ("repeated", -1), ("repeated", 1),
])
def test_one_figure_off_fails_on_that_figure_alone(array, field, delta):
    stated = claim(README)
    wrong = claim(stating(README, field, stated[field] + delta))
    assert wrong == {**stated, field: stated[field] + delta}
    assert [m.split(":")[0] for m in mismatches(wrong, array, ARRAY)] == [field]


@pytest.mark.parametrize("side", [-1, 1])
def test_pairs_off_fails_on_pairs_alone(array, side):
    stated = claim(README)
    root = int(round(stated["pairs"] ** 0.5)) + side
    wrong = claim(stating(README, "pairs", root * root))
    assert [m.split(":")[0] for m in mismatches(wrong, array, ARRAY)] == ["pairs"]


@pytest.mark.parametrize("rows", [1, 2, 3, 5, 7])
def test_other_row_counts(cells, tmp_path, rows):
    """An array cut into other rows holds every pair and (2n)**2 + rows instances: the committed
    README fails on it, naming the rows, the instances and the repeats; a copy stating its own
    figures passes."""
    gds = pair_array(cells, tmp_path / "a.gds", ARRAY, rows=rows)
    assert not coverage(gds, ARRAY).missing_pairs(NAMES)
    bad = [m.split(":")[0] for m in mismatches(claim(README), gds, ARRAY)]
    assert bad == ["rows", "instances", "repeated"]
    own = stating_all(README, own_figures(len(NAMES), rows))
    assert mismatches(claim(own), gds, ARRAY) == []


@pytest.mark.parametrize("n, rows", [(1, 4), (3, 4), (5, 3)])
def test_other_cell_sets(cells, tmp_path, n, rows):
    gds = pair_array({k: cells[k] for k in NAMES[:n]}, tmp_path / "a.gds", ARRAY, rows=rows)
    own = own_figures(n, rows)
    assert mismatches(claim(stating_all(README, own)), gds, ARRAY) == []
    for field in ("instances", "cells"):
        off = claim(stating_all(README, {**own, field: own[field] + 1}))
        assert [m.split(":")[0] for m in mismatches(off, gds, ARRAY)] == [field]
    assert {m.split(":")[0] for m in mismatches(claim(README), gds, ARRAY)} >= {"cells", "instances"}


def test_one_instance_removed_fails(array, tmp_path):
    ly = kdb.Layout()
    ly.read(str(array))
    top = ly.cell(ARRAY)
    inst = next(iter(top.each_inst()))
    inst.delete()
    ly.write(str(tmp_path / "b.gds"))
    bad = mismatches(claim(README), tmp_path / "b.gds", ARRAY)
    assert [m.split(":")[0] for m in bad] == ["instances", "construction"], bad


# What each deliberate test bug's array fails on, against the committed README.
CAUGHT = {"three_rows": ["rows", "instances", "repeated"],
          "row_start_not_repeated": ["instances", "construction"]}


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda p: p.stem)
def test_deliberate_test_bug_fails_the_readme(cells, tmp_path, patch):
    """The array built by a copy of src/siloop with the bug fails on the figures listed for it;
    the plain copy's passes."""
    for name, bug in (("plain", None), ("bug", patch)):
        src = srccopy.copy_with(tmp_path / name, bug)
        out = tmp_path / name / "a.gds"
        code = ("from pathlib import Path\nfrom siloop.abut import pair_array\n"
                "pair_array({Path(p).stem: Path(p) for p in sys.argv[3:]}, Path(sys.argv[2]), 'sl_abut')\n")
        r = srccopy.run_from(src, code, str(out), *map(str, cells.values()))
        assert r.returncode == 0, r.stderr
        bad = [m.split(":")[0] for m in mismatches(claim(README), out, ARRAY)]
        assert bad == (CAUGHT[patch.stem] if bug else []), f"{name}: {bad}"


@pytest.mark.parametrize("garble", ["no section", "no bullet", "no instances", "instances twice", "rows not a count"])
def test_garbled_readme_cannot_be_judged(garble):
    b = BULLET.search(README)[0]
    text = {"no section": README.replace("## How a cell is signed off", "## How cells are signed off"),
            "no bullet": README.replace(b, ""),
            "no instances": README.replace(b, b.replace("instances,", "cells,", 1)),
            "instances twice": README.replace(b, b + "  and 9 instances more;\n"),
            "rows not a count": README.replace(b, b.replace("in four rows", "in many rows", 1)),
            }[garble]
    assert text != README
    with pytest.raises(ValueError):
        claim(text)
    if garble == "no section":
        with pytest.raises(ValueError, match="no section"):
            batch_mismatches(text, None)


def test_unreadable_array_cannot_be_judged(array, tmp_path):
    stated = claim(README)
    with pytest.raises(FileNotFoundError):
        mismatches(stated, tmp_path / "none.gds", ARRAY)
    with pytest.raises(ValueError, match="no cell"):
        mismatches(stated, array, "sl_other")
    ly = kdb.Layout()
    ly.read(str(array))
    ly.clear_layer(ly.find_layer(*layer("prBoundary")))
    ly.write(str(tmp_path / "c.gds"))
    with pytest.raises(ValueError, match="no prBoundary"):
        mismatches(stated, tmp_path / "c.gds", ARRAY)
