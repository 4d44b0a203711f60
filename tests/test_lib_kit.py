"""The engine proven on the kit's own cells: sg13g2_inv_1, nor2_1, mux2_1, dfrbpq_1 and ebufn_2,
Magic-extracted from the kit GDS and characterised exactly as our cells are, against the kit's
typ Liberty at its own index points. Writes build/reports/lib_vs_kit.md, which must agree with
the committed docs/reports/lib_vs_kit.md (to one unit of each printed digit). The aims of issue 7
as stated: delay and transition median within 5 % (asserted), pin capacitance within 5 % (each
cell that misses it stands in docs/unmet.md)."""

from __future__ import annotations

import statistics

import pytest

from siloop.errors import SiloopError
from siloop.fsio import write_atomic
from siloop.charlib.arcs import Arc
from siloop.charlib.corners import CORNERS
from siloop.charlib.kit_cells import kit_model
from siloop.charlib.kit_compare import FRESH, KIT_CELLS, REPORT, report
from siloop.reportcmp import differences
from siloop.charlib.nldm import Grid, characterise_arc
from siloop.charlib.thresholds import from_kit
from siloop.unmet import gate

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def kit(kit_cells):
    """``run_kit`` on KIT_CELLS (started in the background: tests/conftest.py); its report written."""
    write_atomic(FRESH, report(kit_cells))
    return kit_cells


def test_committed_report_is_what_the_engine_gives(kit):
    diff = differences(REPORT.read_text(), FRESH.read_text(), last_digits=1)
    assert not diff, f"{REPORT} is not what this run gives ({FRESH}; `siloop publish` copies it): " + "; ".join(diff)


def _all(kit, q):
    return [abs(e) for r in kit.values() for e in r["errors"][q]]


def test_delay_median_within_5_percent(kit):
    assert statistics.median(_all(kit, "delay")) < 0.05


def test_transition_median_within_5_percent(kit):
    assert statistics.median(_all(kit, "transition")) < 0.05


def test_every_input_pin_has_rise_and_fall_capacitance(kit):
    for cell, r in kit.items():
        caps = r["record"]["pin_caps"]
        assert set(caps) == set(r["record"]["inputs"]), cell
        for p, c in caps.items():
            assert all(0.5e-15 < c[d][0] < 50e-15 for d in ("rise", "fall")), (cell, p, c)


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
    rec = kit["sg13g2_dfrbpq_1"]["record"]
    assert set(rec["constraints"]) == {"setup", "hold"}
    for kind in ("setup", "hold"):
        assert set(rec["constraints"][kind]) == {"rise", "fall"}
    types = {a["type"] for a in rec["arcs"]}
    assert types == {"rising_edge", "clear"}
    assert rec["clock_pins"] == ["CLK"] and rec["ff"]["clocked_on"] == "CLK"
    # setup and hold compared with the kit's: within 100 ps median (they are small differences
    # of large numbers; the report gives the numbers)
    assert statistics.median(abs(e) for e in kit["sg13g2_dfrbpq_1"]["errors"]["setup_hold"]) < 100e-12


def test_tristate_has_enable_and_disable(kit):
    rec = kit["sg13g2_ebufn_2"]["record"]
    assert {a["type"] for a in rec["arcs"]} == {"combinational", "three_state_enable", "three_state_disable"}
    dis = next(a for a in rec["arcs"] if a["type"] == "three_state_disable")
    assert all(v > 0 for row in dis["tables"]["cell_rise"] for v in row)


def test_failed_simulation_names_cell_arc_and_point(tmp_path):
    m = kit_model("sg13g2_inv_1")
    wrong = Arc("A", "Y", "combinational", "positive_unate", ())     # an inverter does not rise on A rising
    g = Grid((0.0186e-9, 0.3294e-9), (1e-15, 20e-15))
    with pytest.raises(SiloopError, match=r"sg13g2_inv_1 \(typ\) arc A->Y:combinational .*point slew=0.0186 ns "
                                          r"load=0.001 pF: measure delay failed"):
        characterise_arc(m, CORNERS["typ"], from_kit(), wrong, g, tmp_path)
