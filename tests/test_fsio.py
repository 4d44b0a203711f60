"""Atomic writes (``siloop.fsio``): two writers of one file never rename each other's temporary
output (the sign-off thread and a test fixture build the same cells at once), and a writer that
fails leaves the old file and no temporary behind."""

from concurrent.futures import ProcessPoolExecutor

import gdstk
import pytest

from siloop.fsio import replacing
from siloop.layout.gds import save_library

ROUNDS = 40


def _write_many(path: str) -> int:
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("c")
    cell.add(*[gdstk.rectangle((i, 0), (i + 0.5, 1)) for i in range(2000)])
    for _ in range(ROUNDS):
        save_library(lib, path)
    return ROUNDS


def test_concurrent_writers_of_one_gds(tmp_path):
    path = tmp_path / "same.gds"
    with ProcessPoolExecutor(4) as ex:
        done = list(ex.map(_write_many, [str(path)] * 4))
    assert done == [ROUNDS] * 4
    cells = gdstk.read_gds(str(path)).cells
    assert [c.name for c in cells] == ["c"] and len(cells[0].polygons) == 2000
    assert [p.name for p in tmp_path.iterdir()] == ["same.gds"]        # no temporary left


def test_failed_writer_keeps_the_old_file(tmp_path):
    path = tmp_path / "f.txt"
    path.write_text("old")
    with pytest.raises(RuntimeError):
        with replacing(path) as tmp:
            tmp.write_text("half")
            raise RuntimeError("the tool failed")
    assert path.read_text() == "old" and [p.name for p in tmp_path.iterdir()] == ["f.txt"]
