"""The divider bank: netlist from siloop.ring, stand-in cutting, testbench judging, pin access."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from siloop import reportstamp
from siloop.block import netlist, prepare, sim, verilog
from siloop.build import BUILD
from siloop.fsio import write_atomic
from siloop.layout.geom import Rect, Shapes
from siloop.reportcmp import differences
from siloop.ring import parse_n
from siloop.unmet import gate
from siloop.verify.pinaccess import access_points

REPO = Path(__file__).resolve().parents[1]
ALL = {"sl_dff_1", "sl_inv_1", "sl_nor2_1", "sl_nor3_1", "sl_nor4_1", "sl_and2_1", "sl_ebuf_2",
       "sl_tiehi", "sl_tielo", "sl_mux4_1"}


def _simulate_comb(block, values):
    """Evaluate the combinational cells of `block` for the given net values (dict, updated)."""
    fn = {"sl_inv_1": lambda p: 1 - p["A"],
          "sl_nor2_1": lambda p: 1 - (p["A"] | p["B"]),
          "sl_nor3_1": lambda p: 1 - (p["A"] | p["B"] | p["C"]),
          "sl_nor4_1": lambda p: 1 - (p["A"] | p["B"] | p["C"] | p["D"]),
          "sl_and2_1": lambda p: p["A"] & p["B"],
          "sl_tiehi": lambda p: 1, "sl_tielo": lambda p: 0,
          "sl_mux4_1": lambda p: p[f"A{p['S0'] + 2 * p['S1']}"]}
    for _ in range(len(block.insts)):
        for i in block.insts:
            if i.cell in fn:
                ins = {k: values.get(n) for k, n in i.pins.items() if k not in i.outputs}
                if None not in ins.values():
                    values[i.pins[i.outputs[0]]] = fn[i.cell](ins)
    return values


@pytest.mark.parametrize("usable", [ALL, ALL - {"sl_mux4_1", "sl_and2_1", "sl_nor4_1"}])
def test_each_divider_steps_as_ring_defines_it(usable):
    b = netlist.divbank(usable)
    for d in parse_n(netlist.BANK):
        p = netlist.net_name(d)
        for mc in d.mc_values:
            for state in range(1 << d.k):
                v = {f"{p}_q{i}": (state >> i) & 1 for i in range(d.k)}
                v["mc"] = mc
                v = _simulate_comb(b, v)
                assert v[f"{p}_fb"] == d.feedback(state, mc), (d.key, state, mc)
        ffs = [i for i in b.insts if i.cell == "sl_dff_1" and i.name.startswith(p + "_ff")]
        assert len(ffs) == d.k


@pytest.mark.parametrize("usable", [ALL, ALL - {"sl_mux4_1", "sl_and2_1"}])
def test_exactly_one_bus_driver_enabled_per_code(usable):
    b = netlist.divbank(usable)
    drivers = [i for i in b.insts if i.cell.startswith("sl_ebuf")]
    assert len(drivers) == len(parse_n(netlist.BANK)) + 1
    for code in range(8):
        v = _simulate_comb(b, {f"sel[{j}]": (code >> j) & 1 for j in range(3)})
        on = [i for i in drivers if v[i.pins["E"]] == 1]
        assert len(on) == 1 and on[0].name == f"bus_drv{code}"
    idle = _simulate_comb(b, {f"sel[{j}]": 1 for j in range(3)})
    assert idle[drivers[-1].pins["A"]] == 0


def test_cut_missing_turns_cut_nets_into_ports():
    b = netlist.divbank(ALL)
    cut, gone = netlist.cut_missing(b, ALL - {"sl_dff_1"})
    assert gone == ["sl_dff_1"]
    assert "div7_fb" in cut.outputs and "div7_q0" in cut.inputs and "bus" in cut.outputs
    assert "clk" not in cut.inputs


def test_committed_netlist_is_current():
    text = (REPO / "blocks" / "divbank" / "divbank.v").read_text()
    assert text == verilog.write(prepare.full_block())


def test_judge_reads_periods_and_patterns():
    out = "\n".join(["SEL 0 MC 0 BITS " + "10" * 20, "SEL 1 MC 0 BITS " + "100" * 14,
                     "SEL 2 MC 0 BITS " + "1100" * 10, "SEL 3 MC 0 BITS " + "11000" * 8,
                     "SEL 4 MC 0 BITS " + "110000" * 7, "SEL 5 MC 0 BITS " + "1110000" * 6,
                     "SEL 6 MC 0 BITS " + "1111000000" * 5, "SEL 6 MC 1 BITS " + "11110000000" * 5,
                     "SEL 7 MC 0 BITS " + "0" * 40])
    checks, idle = sim.judge(out)
    assert idle and all(c.ok for c in checks)
    bad = out.replace("11110000000" * 5, "11110000000" * 4 + "1111000000x")
    assert not all(c.ok for c in sim.judge(bad)[0])


def _one_pin_layout():
    """A fake generated cell: one vertical Metal1 pin A, nothing else (pin-access tests)."""
    class Spec:
        ports = ("A",)

    class Lay:
        spec = Spec()
        shapes = Shapes()
    pin = Rect("Metal1", 0.615, 1.42, 0.825, 3.2, net="A")
    Lay.shapes.rects.append(pin)
    Lay.shapes.pins["A"] = [pin]
    return Lay


def test_pin_access_sees_a_foreign_metal2_over_a_pin():
    Lay = _one_pin_layout()
    assert access_points(Lay, "A")
    Lay.shapes.rects.append(Rect("Metal2", 0.62, 0.9, 0.82, 3.7, net="other"))
    assert not access_points(Lay, "A")
    Lay.shapes.rects[-1] = Rect("Metal2", 0.62, 0.9, 0.82, 3.7, net="A")   # its own net: fine
    assert access_points(Lay, "A")


@pytest.mark.slow
def test_shuttle_signs_off(shuttle_run):
    """The whole `siloop shuttle` (a few minutes): DRC clean with density, LVS match, periods, the
    block's timing verdict; and the committed docs/reports/shuttle.md is this run's report line for
    line, byte for byte (the flow is deterministic: OR_SEED fixed; the same text on 2 and 4 cores),
    but its stamp line."""
    res = shuttle_run
    from siloop.cells import catalogue
    placed = sorted(set(res.routed.cells) & set(catalogue()))
    gate("catalogue cells in the routed shuttle block (contract 5)", met=len(placed) == len(catalogue()),
         measured=f"{len(placed)} of {len(catalogue())}", rel=0)
    assert res.drc.clean, res.drc.counts
    assert res.lvs.matched, res.lvs.reason
    assert res.hardening.clean, res.hardening.counts
    from siloop.verify.hardening import catalogue_storage
    ffs = sum(res.routed.cells.get(n, 0) for n in catalogue_storage())      # from the routed netlist
    assert ffs > 0 and res.hardening.sites == ffs, (res.hardening.sites, ffs)  # each one's pairs measured
    assert res.idle_low and all(c.ok for c in res.checks), res.checks
    assert [t.corner.key for t in res.timing] == ["typ", "slow", "fast"] and res.timing_ok, res.timing
    assert res.ok
    from siloop.block import report
    fresh = report.render(res)
    write_atomic(BUILD / "reports" / "shuttle.md", fresh)     # `siloop publish` copies it
    committed = reportstamp.read((REPO / "docs" / "reports" / "shuttle.md").read_text(), "docs/reports/shuttle.md")
    assert committed.recorded == committed.now, "docs/reports/shuttle.md was edited after `siloop shuttle` wrote it"
    diff = differences(committed.body, reportstamp.read(fresh).body)
    stale = re.sub(r"(?m)^(\| fast \|(?: [^|]+ \|){3} [\d.]+ ns \| )(\d+\.\d+)",
                   lambda m: f"{m[1]}{float(m[2]) + 0.001:.3f}",
                   committed.body)      # a planted case: the fast hold slack one unit of its last digit off
    assert stale != committed.body and differences(stale, reportstamp.read(fresh).body)
    assert not diff, ("docs/reports/shuttle.md is not what this run gives (`siloop shuttle`, or `siloop "
                      "publish` after the tests):\n" + "\n".join(diff))


def test_pin_access_needs_room_for_a_minimum_area_stub():
    """A via pad fits between two foreign Metal2 wires 0.95 um apart, but the Metal2 stub the
    router must leave on it (M2.d at M2.a width, along Metal2's direction) does not."""
    from siloop.layout.access import stub_length
    from siloop.rules import load_rules

    r = load_rules()
    assert stub_length(r) * r["M2.a"] >= r["M2.d"] - 1e-9
    Lay = _one_pin_layout()
    Lay.shapes.rects += [Rect("Metal2", 0.2, 1.40, 1.3, 1.60, net="b"), Rect("Metal2", 0.2, 2.55, 1.3, 2.75, net="c")]
    assert not access_points(Lay, "A")          # 0.95 - 2 x M2.b = 0.53 um of room: a 0.72 um stub does not fit
    Lay.shapes.rects[-1] = Rect("Metal2", 0.2, 3.00, 1.3, 3.20, net="c")
    assert access_points(Lay, "A")              # 0.98 um of room: it fits


def test_every_catalogue_cell_is_reachable():
    """Every signal pin of every cell keeps a Via1 landing with its Metal2 stub, and no cell is
    left out of the block as one OpenROAD rejects."""
    from siloop.block.prepare import ROUTER_REJECTS, reachable_cells
    from siloop.cells import catalogue
    assert not ROUTER_REJECTS
    assert reachable_cells() == set(catalogue())


@pytest.mark.slow
def test_openroad_pin_access_on_every_cell(tmp_path):
    """OpenROAD's own pin access (the detailed router's first step) finds a valid pattern for
    every cell of lib/siloop.lef in all four orientations; a Metal2 bar laid over sl_inv_1's
    pins in a copy of the LEF is caught."""
    import re
    from siloop.cells import catalogue
    from siloop.verify import drt_access
    lef = REPO / "lib" / "siloop.lef"
    res = drt_access.check(lef, list(catalogue()), tmp_path / "ok")
    assert res.clean, res.failed
    text = lef.read_text()
    body = re.search(r"MACRO sl_inv_1\n.*?END sl_inv_1\n", text, re.S)[0]
    bad = body.replace("  OBS\n", "  OBS\n    LAYER Metal2 ;\n      RECT 0 0.3 1.92 4.7 ;\n", 1)
    assert bad != body
    damaged = tmp_path / "damaged.lef"
    damaged.write_text(text.replace(body, bad))
    res = drt_access.check(damaged, ["sl_inv_1", "sl_nor2_1"], tmp_path / "bad")
    assert set(res.failed) == {"sl_inv_1"}, res.failed


def test_platform_fixes_openroad_seed(tmp_path):
    """OpenROAD's only seed (OR_SEED, read by the detailed router) is fixed in our platform."""
    import re
    from siloop.block import platform
    from siloop.cells import catalogue
    libs = {c: REPO / "lib" / f"siloop_{c}.lib" for c in ("typ", "slow", "fast")}
    out = platform.write(tmp_path / "platform", REPO / "lib" / "siloop.lef", tmp_path / "x.gds", libs,
                         set(catalogue()))
    seeds = re.findall(r"^export OR_SEED = (\d+)$", (out / "config.mk").read_text(), re.M)
    assert seeds == [str(platform.OR_SEED)]
