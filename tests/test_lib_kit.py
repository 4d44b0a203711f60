"""The engine proven on the kit's own cells: sg13g2_inv_1, nor2_1, mux2_1, dfrbpq_1 and ebufn_2,
Magic-extracted from the kit GDS and characterised exactly as our cells are, against the kit's
typ Liberty at its own index points. `siloop kitcompare` runs it (about 1,350 CPU-s, most of it
sg13g2_dfrbpq_1's setup and hold) and writes the record docs/reports/lib_vs_kit.json and its
report docs/reports/lib_vs_kit.md; CI does not run it again but holds the record to the current
inputs by its key (each kit cell's characterisation key, the kit Liberty, the comparison's
sources) and the report to the record, and judges the record. The aims of issue 7 as stated:
delay and transition median within 5 % (asserted), pin capacitance within 5 % (each cell that
misses it stands in docs/unmet.md)."""

from __future__ import annotations

import json
import statistics

import pytest

from siloop import reportstamp
from siloop.errors import SiloopError
from siloop.charlib import kit_record
from siloop.charlib.arcs import Arc
from siloop.charlib.corners import CORNERS
from siloop.charlib.kit_cells import kit_model
from siloop.charlib.kit_compare import KIT_CELLS
from siloop.charlib.nldm import Grid, characterise_arc
from siloop.charlib.thresholds import from_kit
from siloop.unmet import gate

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def kit():
    """The committed record's cells ({cell: errors, pin_caps, arcs, ...})."""
    return kit_record.load()["cells"]


@pytest.fixture(scope="module")
def key_now():
    return kit_record.key()


def test_committed_record_is_from_the_current_inputs(key_now):
    """The record's key and its report's stamp are the key of the current inputs; the report is the
    record rendered, and was not edited after `siloop kitcompare` wrote it."""
    data = kit_record.load()
    assert data["key"] == key_now, (f"docs/reports/lib_vs_kit.json was made from other inputs ({data['key']}, "
                                    f"now {key_now}): run `siloop kitcompare`")
    text = kit_record.REPORT.read_text()
    assert not reportstamp.problems(text, key_now, "docs/reports/lib_vs_kit.md")
    assert reportstamp.read(text).body == kit_record.render(data)
    assert set(data["cells"]) == set(KIT_CELLS)


def test_key_follows_each_input(monkeypatch, key_now):
    """A change of one kit cell's characterisation, of the kit Liberty or of the comparison's
    sources changes the key; the same inputs give the same key."""
    assert kit_record.key() == key_now
    from siloop.charlib import characterise
    real = characterise.Task.key
    for cell in (KIT_CELLS[0], KIT_CELLS[-1]):
        monkeypatch.setattr(characterise.Task, "key", lambda self, cell=cell: real(self) + ("x" if self.model.name == cell else ""))
        assert kit_record.key() != key_now, cell
    monkeypatch.setattr(characterise.Task, "key", real)
    monkeypatch.setattr(kit_record.srcdeps, "digest", lambda *a, **k: "other sources")
    assert kit_record.key() != key_now


def test_a_changed_record_or_report_fails(tmp_path, key_now):
    """One error changed in the record, or one figure of the report, is found; so is a record with
    no cells, or one that is not JSON."""
    data = kit_record.load()
    text = kit_record.REPORT.read_text()
    moved = json.loads(json.dumps(data))
    moved["cells"]["sg13g2_nor2_1"]["errors"]["delay"] = [e * 2 for e in moved["cells"]["sg13g2_nor2_1"]["errors"]["delay"]]
    assert kit_record.render(moved) != reportstamp.read(text).body
    edited = text.replace("| sg13g2_nor2_1 | ", "| sg13g2_nor2_1 | 0", 1)
    assert edited != text and reportstamp.problems(edited, key_now, "lib_vs_kit.md")
    assert reportstamp.problems(text, key_now + "0", "lib_vs_kit.md")
    for bad in ("{}", '{"key": "k"}', "not json", '{"key": "k", "cells": []}'):
        (tmp_path / "r.json").write_text(bad)
        with pytest.raises(SiloopError, match="not a record of `siloop kitcompare`"):
            kit_record.load(tmp_path / "r.json")


def _all(kit, q):
    return [abs(e) for r in kit.values() for e in r["errors"][q]]


def test_delay_median_within_5_percent(kit):
    assert statistics.median(_all(kit, "delay")) < 0.05


def test_transition_median_within_5_percent(kit):
    assert statistics.median(_all(kit, "transition")) < 0.05


def test_every_input_pin_has_rise_and_fall_capacitance(kit):
    for cell, r in kit.items():
        caps = r["pin_caps"]
        assert set(caps) == set(r["inputs"]), cell
        for p, c in caps.items():
            assert all(0.5e-15 < c[d] < 50e-15 for d in ("rise", "fall")), (cell, p, c)


# Pin capacitance within 5 % of the kit (issue 7's aim), on every kit cell: met on the cells whose
# input pins are a gate pair and a short wire; on mux2_1, ebufn_2 and dfrbpq_1 the Magic
# extraction sees long input wires that the kit's numbers do not (bench/lib_pincap_netlists.py
# and docs/reports/lib_vs_kit.md give the numbers). A miss must stand in docs/unmet.md.
@pytest.mark.parametrize("cell", KIT_CELLS)
def test_pin_capacitance_within_5_percent(kit, cell):
    errs = kit[cell]["errors"]["pin_cap"]
    assert errs
    worst = max(abs(e) for e in errs)
    gate(f"pin capacitance vs the kit Liberty, {cell} (engine on the kit cell, worst pin and edge)",
         met=worst < 0.05, measured=f"{worst * 100:.1f} %", rel=0.05)


def test_flipflop_has_setup_hold_and_clock(kit):
    rec = kit["sg13g2_dfrbpq_1"]
    assert rec["constraints"] == {"hold": ["fall", "rise"], "setup": ["fall", "rise"]}
    assert {a[2] for a in rec["arcs"]} == {"rising_edge", "clear"}
    assert rec["clock_pins"] == ["CLK"] and rec["clocked_on"] == "CLK"
    # setup and hold compared with the kit's: within 100 ps median (they are small differences
    # of large numbers; the report gives the numbers)
    assert statistics.median(abs(e) for e in rec["errors"]["setup_hold"]) < 100e-12


def test_tristate_has_enable_and_disable(kit):
    rec = kit["sg13g2_ebufn_2"]
    assert {a[2] for a in rec["arcs"]} == {"combinational", "three_state_enable", "three_state_disable"}
    assert rec["disable_cell_rise"] and all(v > 0 for table in rec["disable_cell_rise"] for v in table)


def test_failed_simulation_names_cell_arc_and_point(tmp_path):
    m = kit_model("sg13g2_inv_1")
    wrong = Arc("A", "Y", "combinational", "positive_unate", ())     # an inverter does not rise on A rising
    g = Grid((0.0186e-9, 0.3294e-9), (1e-15, 20e-15))
    with pytest.raises(SiloopError, match=r"sg13g2_inv_1 \(typ\) arc A->Y:combinational .*point slew=0.0186 ns "
                                          r"load=0.001 pF: measure delay failed"):
        characterise_arc(m, CORNERS["typ"], from_kit(), wrong, g, tmp_path)
