"""Datasheets: each committed docs/datasheets/CELL.md is what its json renders to, and the json's
numbers agree with their sources (the built layout and LEF, the kit Liberty, its own tables)."""

from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from siloop.cells import catalogue
from siloop.cli import main
from siloop.datasheet import kitlib, render
from siloop.datasheet.command import DATA, DOCS
from siloop.charlib.kit_cells import kit_cell_group
from siloop.unmet import gate

REPO = Path(__file__).resolve().parents[1]
RECS = {p.stem: json.loads(p.read_text()) for p in sorted(DATA.glob("*.json"))}
LEF = (REPO / "lib" / "siloop.lef").read_text()


def test_every_cell_has_a_datasheet():
    assert sorted(RECS) == sorted(catalogue())
    for name in catalogue():
        assert (DOCS / f"{name}.md").is_file()


@pytest.mark.parametrize("name", sorted(RECS))
def test_datasheet_is_its_json_rendered(name):
    assert (DOCS / f"{name}.md").read_text() == render.datasheet(RECS[name])


def test_index_is_the_jsons_rendered():
    order = [RECS[n] for n in catalogue() if n in RECS]
    assert (DOCS / "README.md").read_text() == render.index(order)


@pytest.mark.parametrize("name", sorted(RECS))
def test_size_matches_lef_and_kit(name):
    rec = RECS[name]
    m = re.search(rf"MACRO {name}\b.*?SIZE ([\d.]+) BY ([\d.]+) ;", LEF, re.S)
    assert m, name
    assert rec["width_um"] == pytest.approx(float(m.group(1)), abs=1e-6)
    assert rec["height_um"] == pytest.approx(float(m.group(2)), abs=1e-6)
    assert rec["area_um2"] == pytest.approx(rec["width_um"] * rec["height_um"], abs=1e-3)
    assert rec["kit_area_um2"] == pytest.approx(float(kit_cell_group(rec["kit"])["area"]))
    assert rec["summary"]["area_ratio"] == pytest.approx(rec["area_um2"] / rec["kit_area_um2"])


@pytest.mark.parametrize("name", sorted(n for n, r in RECS.items() if r["corners"]))
def test_kit_liberty_delay_and_summaries(name):
    rec = RECS[name]
    slew, load = rec["point"]["slew_ps"] * 1e-12, rec["point"]["load_fF"] * 1e-15
    for corner, blk in rec["corners"].items():
        for a in blk["arcs"]:
            if a["kit"]:
                pin = "TE_B" if a["pin"] == "E" else a["pin"]
                assert a["kit_liberty"] == pytest.approx(
                    kitlib.arc_delays(rec["kit"], corner, pin, a["out"], a["type"], slew, load))
        for who in ("ours", "kit"):
            vals = [v for a in blk["arcs"] if a["type"] in ("combinational", "rising_edge")
                    for k, v in a[who].items() if k in ("cell_rise", "cell_fall")]
            assert blk["worst_delay"][who] == max(vals)
    typ = rec["corners"]["typ"]["worst_delay"]
    assert rec["summary"]["delay_ratio"] == pytest.approx(typ["ours"] / typ["kit"])
    q = rec["qcrit"]
    pending = "pending_cases" in q    # over the build's budget: says so, with the case counts
    cases = " + ".join(str(q["pending_cases"][c]) for c in (name, rec["kit"])) if pending else ""
    gate(f"critical charge of {name} beside {rec['kit']} (datasheet)", met=not pending,
         measured=f"pending: {cases} strike cases not run", rel=0)
    if pending:
        assert set(q["pending_cases"]) == {name, rec["kit"]} and rec["summary"]["qcrit_ratio"] is None
        assert "**Pending.**" in (DOCS / f"{name}.md").read_text()
        return
    for who in ("ours", "kit"):
        finite = [n["qcrit_fC"] for n in q[who] if n["qcrit_fC"] is not None]
        assert q[f"{who}_min_fC"] == (min(finite) if finite else None)
    assert q["ours"], f"{name}: no node struck"


@pytest.mark.parametrize("name", sorted(n for n, r in RECS.items() if r["corners"]))
def test_engine_agrees_with_kit_liberty(name):
    """The same engine proven on the kit: its kit-cell delay at the datasheet point lies within
    25 % of the kit's own Liberty (lib_vs_kit.md: 4 % median, 27 % worst over full tables), for
    the data and clock arcs of every cell. A kit cell that misses it stands in docs/unmet.md
    (the kit's tristate tables fold the output pin's own capacitance into the load, a convention
    we only approximate: sg13g2_einvn_4 A->Z differs by ~30 %; the datasheet shows both numbers)."""
    rec = RECS[name]
    worst = max(abs(a["kit"][k] / v - 1) for blk in rec["corners"].values() for a in blk["arcs"]
                if a["type"] in ("combinational", "rising_edge") for k, v in a["kit_liberty"].items())
    gate(f"engine vs kit Liberty delay at the datasheet point, {rec['kit']} ({name}'s kit cell)",
         met=worst <= 0.25, measured=f"{worst * 100:.1f} %", rel=0.02)


def test_bilinear_hits_index_points_and_midpoints():
    x1, x2, t = [0.0, 1.0, 3.0], [0.0, 2.0], [[1.0, 3.0], [2.0, 6.0], [4.0, 10.0]]
    assert kitlib.bilinear(x1, x2, t, 1.0, 2.0) == pytest.approx(6.0)
    assert kitlib.bilinear(x1, x2, t, 0.5, 1.0) == pytest.approx((1 + 3 + 2 + 6) / 4)
    assert kitlib.bilinear(x1, x2, t, 2.0, 0.0) == pytest.approx(3.0)


def test_unknown_cell_is_a_clear_error(capsys):
    assert main(["datasheet", "sl_nosuch_1"]) == 1
    err = capsys.readouterr().err.strip()
    assert err.startswith("siloop datasheet: error:") and "\n" not in err
