"""The divider bank: netlist from siloop.ring, stand-in cutting, testbench judging, pin access."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from siloop import reportstamp
from siloop.block import netlist, prepare, sim, verilog
from siloop.build import BUILD
from siloop.cells import catalogue
from siloop.fsio import write_atomic
from siloop.layout.geom import Rect, Shapes
from siloop.reportcmp import differences
from siloop.ring import parse_n
from siloop.unmet import gate
from siloop.verify.pinaccess import access_points

REPO = Path(__file__).resolve().parents[1]
ALL = {"sl_dff_1", "sl_inv_1", "sl_nor2_1", "sl_nor3_1", "sl_nor4_1", "sl_and2_1", "sl_ebuf_2",
       "sl_tiehi", "sl_tielo", "sl_mux4_1"}
EVERY = set(catalogue())

# each cell's function, by its name without the drive suffix (written here, not read from the
# catalogue, so that the netlist is judged by what the cell names promise)
FN = {"sl_inv": lambda p: 1 - p["A"], "sl_buf": lambda p: p["A"],
      "sl_nor2": lambda p: 1 - (p["A"] | p["B"]),
      "sl_nor3": lambda p: 1 - (p["A"] | p["B"] | p["C"]),
      "sl_nor4": lambda p: 1 - (p["A"] | p["B"] | p["C"] | p["D"]),
      "sl_and2": lambda p: p["A"] & p["B"],
      "sl_tiehi": lambda p: 1, "sl_tielo": lambda p: 0,
      "sl_mux2": lambda p: p["A1"] if p["S"] else p["A0"],
      "sl_mux4": lambda p: p[f"A{p['S0'] + 2 * p['S1']}"]}
TRISTATE = {"sl_ebuf": lambda a: a, "sl_einv": lambda a: 1 - a}


def _base(cell):
    return re.sub(r"_\d+$", "", cell)


def _simulate_comb(block, values):
    """Evaluate the combinational cells of `block` for the given net values (dict, updated)."""
    for _ in range(len(block.insts)):
        for i in block.insts:
            if _base(i.cell) in FN:
                ins = {k: values.get(n) for k, n in i.pins.items() if k not in i.outputs}
                if None not in ins.values():
                    values[i.pins[i.outputs[0]]] = FN[_base(i.cell)](ins)
    return values


def _bus_value(block, values):
    """The bus as the enabled drivers set it; None if none or more than one is enabled."""
    on = [i for i in block.insts if i.pins.get("Z") == "bus" and values[i.pins["E"]] == 1]
    return TRISTATE[_base(on[0].cell)](values[on[0].pins["A"]]) if len(on) == 1 else None


@pytest.mark.parametrize("usable", [EVERY, ALL, ALL - {"sl_mux4_1", "sl_and2_1", "sl_nor4_1"}])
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
        ffs = [i for i in b.insts if i.cell.startswith("sl_dff_") and i.name.startswith(p + "_ff")]
        assert len(ffs) == d.k and len({i.cell for i in ffs}) == 1


@pytest.mark.parametrize("usable", [EVERY, ALL, ALL - {"sl_mux4_1", "sl_and2_1"}])
def test_exactly_one_bus_driver_enabled_per_code(usable):
    """Each SEL code enables its own driver only, and the bus carries that divider's FB_CLK
    (Q[K-1]) in its own sense, through a buffer or an inverter pair; the last code drives 0."""
    b = netlist.divbank(usable)
    divs = parse_n(netlist.BANK)
    drivers = [i for i in b.insts if i.pins.get("Z") == "bus"]
    assert len(drivers) == len(divs) + 1
    for code in range(8):
        for q in (0, 1):
            v = {f"sel[{j}]": (code >> j) & 1 for j in range(3)}
            v.update({f"{netlist.net_name(d)}_q{d.k - 1}": q for d in divs})
            v = _simulate_comb(b, v)
            on = [i for i in drivers if v[i.pins["E"]] == 1]
            assert len(on) == 1 and on[0].name == f"bus_drv{code}"
            assert _bus_value(b, v) == (q if code < len(divs) else 0), (code, q)


def test_bank_instantiates_every_catalogue_cell():
    """From the whole catalogue the bank places every cell but the fill cells, which are the
    flow's filler (all of them); a cell of a function the bank has no role for is not placed."""
    from siloop.block import platform
    fill = {n for n, s in catalogue().items() if s.kind == "fill"}
    assert fill and netlist.divbank(EVERY).cells_used() == EVERY - fill
    assert set(platform.fill_cells(EVERY)) == fill
    assert netlist.divbank(ALL).cells_used() == ALL          # a usable subset: only its cells


def test_bank_takes_a_new_drive_variant(monkeypatch):
    """A catalogue with one more variant of a function the bank uses (an inverter of drive 8, a
    flip-flop of drive 4) places it; one of a new function (a NAND2) is not placed, and the
    coverage check of a routed netlist without it names it."""
    import dataclasses
    import siloop.cells
    from siloop.block import coverage
    cat = dict(catalogue())
    cat["sl_inv_8"] = dataclasses.replace(cat["sl_inv_4"], name="sl_inv_8")
    cat["sl_dff_4"] = dataclasses.replace(cat["sl_dff_2"], name="sl_dff_4")
    cat["sl_nand2_1"] = dataclasses.replace(cat["sl_nor2_1"], name="sl_nand2_1", function={"Y": "~(A & B)"})
    monkeypatch.setattr(siloop.cells, "catalogue", lambda: cat)
    b = netlist.divbank(set(cat))
    used = b.cells_used()
    assert {"sl_inv_8", "sl_dff_4"} <= used and "sl_nand2_1" not in used
    v = verilog.write(b)
    cov = coverage.check(v, _def_of(b, ["sl_fill_1", "sl_fill_2", "sl_fill_4"]), cat)
    assert list(cov.missing) == ["sl_nand2_1"] and not cov.complete


def _def_of(block, fills):
    """A DEF COMPONENTS section of the block's instances and one of each filler."""
    comps = [f"- {i.name} {i.cell} + PLACED ( 0 0 ) N ;" for i in block.insts]
    comps += [f"- FILLER_{k} {c} + PLACED ( 0 0 ) N ;" for k, c in enumerate(fills)]
    return f"DESIGN divbank ;\nCOMPONENTS {len(comps)} ;\n" + "\n".join(comps) + "\nEND COMPONENTS\nEND DESIGN\n"


def test_coverage_names_each_missing_cell():
    """One catalogue cell at a time taken out of a routed netlist and DEF that hold them all:
    the check names that cell and only it, in the file it is missing from; a netlist that
    cannot be read fails."""
    from siloop.block import coverage
    from siloop.errors import SiloopError
    b = netlist.divbank(EVERY)
    fills = sorted(n for n, s in catalogue().items() if s.kind == "fill")
    v, d = verilog.write(b), _def_of(b, fills)
    assert coverage.check(v, d, catalogue()).complete
    for cell, spec in catalogue().items():
        signal = bool(spec.inputs or spec.outputs)
        d_cut = "".join(ln for ln in d.splitlines(True) if f" {cell} +" not in ln)
        d_cut = re.sub(r"COMPONENTS \d+", f"COMPONENTS {d_cut.count(' + PLACED')}", d_cut)
        cov = coverage.check(v, d_cut, catalogue())
        assert cov.missing == {cell: "not in 6_final.def"}, (cell, cov.missing)
        if signal:
            v_cut = "".join(ln for ln in v.splitlines(True) if not ln.strip().startswith(cell + " "))
            cov = coverage.check(v_cut, d, catalogue())
            assert cov.missing == {cell: "not in 6_final.v"}, (cell, cov.missing)
    for bad_v, bad_d in [(v.replace("endmodule", ""), d), ("", d), (v.replace(");\n  sl_", ")\n  sl_", 1), d),
                         (v.replace("  wire ", "  garbage ", 1), d),
                         (v, d.replace("END COMPONENTS", "")), (v, re.sub(r"COMPONENTS \d+", "COMPONENTS 1", d)),
                         (v, "")]:
        with pytest.raises(SiloopError):
            coverage.check(bad_v, bad_d, catalogue())


def test_shuttle_verdict_needs_every_cell():
    """The run's verdict (what `siloop shuttle` exits on) fails when one cell is missing from the
    routed files, or when they were not read, all its other terms passing."""
    from types import SimpleNamespace as NS
    from siloop.block import corners, coverage
    from siloop.block.flow import Result
    b = netlist.divbank(EVERY)
    fills = sorted(n for n, s in catalogue().items() if s.kind == "fill")
    v, d = verilog.write(b), _def_of(b, fills)
    res = Result(inputs=None, drc=NS(clean=True), lvs=NS(matched=True), hardening=NS(clean=True),
                 checks=[NS(ok=True)], idle_low=True, timing=[NS(corner=c, ok=True) for c in corners.CORNERS])
    res.coverage = coverage.check(v, d, catalogue())
    assert res.ok
    res.coverage = coverage.check(v, d.replace(" sl_fill_2 +", " sl_fill_1 +"), catalogue())
    assert list(res.coverage.missing) == ["sl_fill_2"] and not res.ok
    res.coverage = None
    assert not res.ok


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


def _every_cell_routed(res):
    """Every catalogue cell in the routed block, read here from 6_final.v (the instances) and
    6_final.def (the components, fill and decap cells included), beside the catalogue; the
    run's own coverage says the same, and names each cell taken out of a copy of the files."""
    from siloop.block import coverage
    v = res.routed.file("6_final.v").read_text()
    d = res.routed.file("6_final.def").read_text()
    in_v = set(re.findall(r"^\s*(sl_\w+)\s+\S+\s*\(", v, re.M))
    in_d = set(re.findall(r"^\s*-\s+\S+\s+(sl_\w+)", d.split("COMPONENTS", 1)[1].split("END COMPONENTS")[0], re.M))
    physical = {n for n, s in catalogue().items() if not (s.inputs or s.outputs)}
    missing = sorted(n for n in catalogue() if n not in in_d or (n not in physical and n not in in_v))
    gate("catalogue cells in the routed shuttle block (contract 5)", met=not missing,
         measured=f"{len(catalogue()) - len(missing)} of {len(catalogue())}; missing: {', '.join(missing) or 'none'}", rel=0)
    assert sorted(res.coverage.missing) == missing and res.coverage.complete == (not missing)
    for cell in sorted(set(catalogue()) - physical):
        cut = re.sub(rf"^\s*{cell}\s+\S+\s*\(.*?\);\n", "", v, flags=re.M | re.S)   # each instance statement
        assert cut != v and list(coverage.check(cut, d, catalogue()).missing) == [cell]


@pytest.mark.slow
def test_shuttle_signs_off(shuttle_run):
    """The whole `siloop shuttle` (a few minutes): DRC clean with density, LVS match, periods, the
    block's timing verdict; and the committed docs/reports/shuttle.md is this run's report line for
    line, byte for byte (the flow is deterministic: OR_SEED fixed; the same text on 2 and 4 cores),
    but its stamp line."""
    res = shuttle_run
    _every_cell_routed(res)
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
