"""The abutment arrays hold what the spec asks (SPEC.md, "The CI contract", item 2), read back from
their GDS: R0, MX and MY neighbours, rows sharing VDD and VSS, every ordered pair of cells side by
side facing each of the four ways; and the reader that says so fails on an array that lacks one."""

import gdstk
import pytest

from siloop.abut import coverage, pair_array, pair_sequence, strip
from siloop.build import build, cell_dir
from siloop.cells import catalogue

NAMES = list(catalogue())


@pytest.fixture(scope="module")
def cells():
    build("all", quiet=True)
    return {n: cell_dir(n) / f"{n}.gds" for n in NAMES}


def test_pair_array_holds_every_pair_every_way(cells, tmp_path):
    cov = coverage(pair_array(cells, tmp_path / "a.gds"), "sl_abut")
    assert cov.orientations == {"R0", "MX", "MY", "R180"}
    assert cov.shared_rails == {"VDD", "VSS"}
    assert not cov.missing_pairs(NAMES) and len(cov.pairs) == 4 * len(NAMES) ** 2


def test_one_instance_removed_loses_exactly_its_pairs(cells, tmp_path):
    gds = pair_array(cells, tmp_path / "a.gds")
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == "sl_abut")
    row0 = sorted((r for r in top.references if abs(r.origin[1]) < 1e-6 and not r.x_reflection),
                  key=lambda r: r.origin[0])
    gone = row0[len(row0) // 2]
    top.remove(gone)
    lib.write_gds(str(tmp_path / "b.gds"))
    cov = coverage(tmp_path / "b.gds", "sl_abut")
    missing = cov.missing_pairs(NAMES)
    assert 1 <= len(missing) <= 2 and all(gone.cell.name in (m[0], m[2]) for m in missing), missing


def test_strip_lacks_what_only_the_pair_array_has(cells, tmp_path):
    cov = coverage(strip(cells, tmp_path / "s.gds"), "sl_abut_strip")
    assert cov.orientations == {"R0", "MX"} and cov.shared_rails == {"VDD"}
    assert len(cov.missing_pairs(NAMES)) > 3 * len(NAMES) ** 2


def test_pair_sequence_covers_every_ordered_pair_of_nodes():
    seq = pair_sequence(["a", "b", "c"])
    got = set(zip(seq, seq[1:]))
    nodes = [(n, m) for n in "abc" for m in (False, True)]
    assert got == {(x, y) for x in nodes for y in nodes} and len(seq) == len(nodes) ** 2 + 1


@pytest.mark.parametrize("rows", [0, -1])
def test_no_rows_is_refused(cells, tmp_path, rows):
    from siloop.errors import SiloopError
    with pytest.raises(SiloopError, match=f"{rows} rows"):
        pair_array(cells, tmp_path / "a.gds", rows=rows)
    assert not (tmp_path / "a.gds").exists()
