"""The demo block's constraints and corners held to SPEC.md's table "Demo block constraints and
corners", without the flow: blocks/divbank/constraint.sdc as OpenSTA reads and writes it back, the
product's corner table (siloop.block.corners), and the timing verdict's terms.

What the spec states is read from SPEC.md itself (tests/blockspec.py, which imports nothing of
siloop); each item has a planted case just past the spec's value on each side, which must be
named, beside its exact twin, which must not.  The flow's own 6_final.sdc, SPEFs and limits are
held to the same reader in tests/test_block_timing.py.
"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

import blockspec
from siloop.block import corners, sta
from siloop.errors import SiloopError

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def spec(shared_spec):
    return blockspec.expected(shared_spec)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """blocks/divbank/constraint.sdc read by OpenSTA on the committed netlist and written back."""
    work = tmp_path_factory.mktemp("sdc")
    out = work / "written.sdc"
    tcl = work / "w.tcl"
    tcl.write_text(f"read_liberty {REPO / 'lib' / 'siloop_typ.lib'}\nread_verilog {REPO / 'blocks/divbank/divbank.v'}\n"
                   f"link_design divbank\nread_sdc {REPO / 'blocks/divbank/constraint.sdc'}\nwrite_sdc -no_timestamp {out}\nexit\n")
    import subprocess
    proc = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, cwd=work)
    assert proc.returncode == 0 and out.is_file(), proc.stdout + proc.stderr
    return out.read_text()


@pytest.fixture(scope="module")
def block_ports(spec):
    return blockspec.data_ports((REPO / "blocks/divbank/divbank.v").read_text(), spec.clock_port)


def _diff(spec, text, block_ports):
    return blockspec.compare_sdc(spec, blockspec.read_sdc(text), *block_ports)


def test_spec_table_is_read_whole(spec):
    """Every row of the table gives its values (the reader raises on a row it cannot read)."""
    assert spec.period > 0 and spec.uncertainty > 0 and 0 < spec.io_factor < 1 and spec.load > 0
    assert set(spec.derate) == {("late", "cell"), ("late", "net"), ("early", "cell"), ("early", "net")}
    assert spec.derate[("late", "cell")] > 1 > spec.derate[("early", "cell")]
    assert len(spec.pairs) == 3 and spec.setup_corner != spec.hold_corner
    assert {spec.setup_corner, spec.hold_corner} <= set(spec.pairs)


@pytest.mark.parametrize("garble", [
    ("| clock |", "| clocks |"), ("period 4.0 ns", "period four ns"), ("late 1.05", "late"),
    ("`ihp-sg13g2.min.magic.rules`", "the min rules"), ("hold at fast", "hold at the fast corner"),
    ("as each cell's Liberty states them", "as set in the SDC"), ("### Demo block constraints", "### Block"),
])
def test_spec_table_garbled_is_not_read(shared_spec, garble):
    old, new = garble
    assert old in shared_spec
    with pytest.raises(blockspec.Unreadable):
        blockspec.expected(shared_spec.replace(old, new, 1))


def test_constraint_sdc_is_the_specs(spec, written, block_ports):
    assert "set_timing_derate" in written
    assert _diff(spec, written, block_ports) == []


def test_a_spec_value_changed_is_named_in_the_sdc(shared_spec, written, block_ports):
    """The check plans from the spec: the same SDC against a spec whose period is 4.1 ns differs."""
    other = blockspec.expected(shared_spec.replace("period 4.0 ns", "period 4.1 ns", 1))
    found = _diff(other, written, block_ports)
    assert any(d.startswith("clock period 4.0 ns") for d in found), found
    assert any(d.startswith("input delay") for d in found), found     # 0.2 x 4.1 = 0.82


def _line(text: str, prefix: str) -> str:
    lines = [ln for ln in text.splitlines() if ln.startswith(prefix)]
    assert lines, f"no line starting {prefix!r}"
    return lines[0]


# (name, line prefix, replace this, by this, what the difference names, twin): each side of each
# value; the twin (the same line written another way with the spec's values) must pass
PLANTS = [
    ("period above", "create_clock", "-period 4.0000", "-period 4.0001", "clock period", "-period 4.0"),
    ("period below", "create_clock", "-period 4.0000", "-period 3.9999", "clock period", "-period 4.00000"),
    ("uncertainty above", "set_clock_uncertainty", "0.0500", "0.0501", "clock uncertainty", "0.05"),
    ("uncertainty below", "set_clock_uncertainty", "0.0500 clk", "0.0499 clk", "clock uncertainty",
     "-setup 0.0500 clk\nset_clock_uncertainty -hold 0.0500 clk"),
    ("one input delay above", "set_input_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {sel[1]}]",
     "0.8000", "0.8001", "input delay (min) of sel[1]", "0.8"),
    ("one input delay below", "set_input_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {mc}]",
     "0.8000", "0.7999", "input delay (min) of mc", "0.80"),
    ("output delay above", "set_output_delay", "0.8000", "0.8001", "output delay", "0.8"),
    ("output delay below", "set_output_delay", "0.8000", "0.7999", "output delay", "0.80"),
    ("load above", "set_load", "0.0100", "0.0101", "load on bus", "0.01"),
    ("load below", "set_load", "0.0100", "0.0099", "load on bus", "0.010"),
    ("late derate above", "set_timing_derate -late", "1.0500", "1.0501", "derate late cell", "1.05"),
    ("late derate below", "set_timing_derate -late", "1.0500", "1.0499", "derate late net", "1.050"),
    ("early derate above", "set_timing_derate -early", "0.9500", "0.9501", "derate early cell", "0.95"),
    ("early derate below", "set_timing_derate -early", "0.9500", "0.9499", "derate early net", "0.950"),
    ("late derate on cells only", "set_timing_derate -late", "-late", "-late -cell_delay", "derate late net",
     "-late -net_delay 1.0500\nset_timing_derate -late -cell_delay"),
    ("late derate on nets only", "set_timing_derate -late", "-late", "-late -net_delay", "derate late cell",
     "-late -cell_delay -net_delay"),
    ("early derate on data paths only", "set_timing_derate -early", "-early", "-early -data", "(clk path",
     "-early -clock 0.9500\nset_timing_derate -early -data"),
    ("early derate on rising edges only", "set_timing_derate -early", "-early", "-early -rise", ", fall)",
     "-early -fall 0.9500\nset_timing_derate -early -rise"),
    ("early and late swapped", "set_timing_derate -late", "-late 1.0500", "-early 1.0500", "derate late", None),
    ("a cell-check derate too", "set_timing_derate -late", "-late 1.0500",
     "-late 1.0500\nset_timing_derate -late -cell_check 1.0500", "derate late cell_check", None),
    ("a derate on one cell", "set_timing_derate -late", "-late 1.0500",
     "-late 1.0500\nset_timing_derate -late 1.1000 [get_cells {bus_drv0}]", "derate on named objects", None),
    ("max_transition in the SDC", "set_load", "set_load", "set_max_transition 2.5074 [current_design]\nset_load",
     "design-rule limit", None),
    ("max_capacitance in the SDC", "set_load", "set_load", "set_max_capacitance 0.3 [current_design]\nset_load",
     "design-rule limit", None),
    ("clock on another port", "create_clock", "[get_ports {clk}]", "[get_ports {mc}]", "clocks", None),
]


@pytest.mark.parametrize("plant", PLANTS, ids=[p[0] for p in PLANTS])
def test_sdc_just_past_the_spec_is_named(spec, written, block_ports, plant):
    _, prefix, old, new, named, twin = plant
    line = _line(written, prefix)
    assert old in line
    bad = written.replace(line, line.replace(old, new, 1), 1)
    assert bad != written
    found = _diff(spec, bad, block_ports)
    assert any(named in d for d in found), found
    if twin is not None:
        ok = written.replace(line, line.replace(old, twin, 1), 1)
        assert ok != written and _diff(spec, ok, block_ports) == []


def test_one_port_without_delay_or_load_is_named(spec, written, block_ports):
    for prefix, named in (("set_input_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {sel[2]}]",
                           "input delay (min) of sel[2]"),
                          ("set_output_delay", "output delay (max) of bus"), ("set_load", "load on bus"),
                          ("set_clock_uncertainty", "clock uncertainty (hold)"),
                          ("set_timing_derate -early", "derate early cell (clk path, rise)")):
        bad = written.replace(_line(written, prefix) + "\n", "", 1)
        found = _diff(spec, bad, block_ports)
        assert any(named in d for d in found), (prefix, found)


def test_garbled_or_empty_sdc_is_not_passed(spec, written, block_ports):
    for old, new in (("set_load -pin_load 0.0100", "set_load -pin_load 0.01x0"),
                     ("set_timing_derate -late 1.0500", "set_timing_derate -late"),
                     ("set_load", "set_lode"),
                     ("create_clock -name clk -period 4.0000", "create_clock -name clk -period"),
                     ("[get_ports {bus}]", "[get_ports {bus}")):
        assert old in written
        with pytest.raises(blockspec.Unreadable):
            _diff(spec, written.replace(old, new, 1), block_ports)
    found = _diff(spec, "", block_ports)
    assert len(found) == 1 + 2 * len(block_ports[0]) + 3 * len(block_ports[1]) + 16, found


# ------------------------------------------------------------------ the product's corner table

def _rows(table=corners.CORNERS):
    return [(c.pvt, c.rcx_rules, c.judged) for c in table]


def test_corner_table_is_the_specs(spec):
    assert blockspec.compare_corners(spec, _rows()) == []
    for c in corners.CORNERS:
        assert c.rules_path().is_file()                     # the kit's file, where it lies
        assert c.pvt in spec.pairs and re.fullmatch(rf"{c.key}_\w+", c.pvt)


CORNER_PLANTS = [
    ("slow paired with the min rules", lambda r: [(n, "ihp-sg13g2.min.magic.rules" if n.startswith("slow") else x, j)
                                                  for n, x, j in r], "OpenRCX rules"),
    ("slow and fast rules swapped", lambda r: [(n, {"ihp-sg13g2.max.magic.rules": "ihp-sg13g2.min.magic.rules",
                                                     "ihp-sg13g2.min.magic.rules": "ihp-sg13g2.max.magic.rules"}.get(x, x), j)
                                               for n, x, j in r], "OpenRCX rules"),
    ("typ with the nominal magic rules", lambda r: [(n, "ihp-sg13g2.nom.magic.rules" if n.startswith("typ") else x, j)
                                                    for n, x, j in r], "OpenRCX rules"),
    ("hold judged at slow", lambda r: [(n, x, "hold" if n.startswith("slow") else j) for n, x, j in r], "judges hold"),
    ("setup and hold swapped", lambda r: [(n, x, {"setup": "hold", "hold": "setup"}.get(j, j)) for n, x, j in r], "judges"),
    ("typ judged too", lambda r: [(n, x, "setup" if n.startswith("typ") else j) for n, x, j in r], "judges setup"),
    ("fast corner left out", lambda r: [row for row in r if not row[0].startswith("fast")], "timed 0 times"),
    ("slow timed twice", lambda r: r + [r[1]], "timed 2 times"),
    ("a corner at 1.10 V", lambda r: [(n.replace("1p08V", "1p10V"), x, j) for n, x, j in r], "not a corner of the spec"),
]


@pytest.mark.parametrize("plant", CORNER_PLANTS, ids=[p[0] for p in CORNER_PLANTS])
def test_corner_table_just_past_the_spec_is_named(spec, plant):
    _, change, named = plant
    rows = change(_rows())
    assert rows != _rows()
    found = blockspec.compare_corners(spec, rows)
    assert any(named in d for d in found), found


def test_liberty_of_another_corner_is_refused(tmp_path):
    """A corner's Liberty must be that corner's: the fast file given as slow stops the run."""
    lib = REPO / "lib" / "siloop_fast.lib"
    with pytest.raises(SiloopError, match="slow_1p08V_125C"):
        corners.check_liberty(corners.CORNERS[1], lib)
    corners.check_liberty(corners.CORNERS[2], lib)
    from siloop.block.prepare import find_libs
    for c in ("typ", "slow", "fast"):
        (tmp_path / f"siloop_{c}.lib").write_text((REPO / "lib" / f"siloop_{c}.lib").read_text())
    assert set(find_libs(tmp_path)) == {"typ", "slow", "fast"}
    (tmp_path / "siloop_fast.lib").unlink()
    with pytest.raises(SiloopError, match="siloop_fast.lib"):
        find_libs(tmp_path)
    (tmp_path / "siloop_fast.lib").write_text((REPO / "lib" / "siloop_slow.lib").read_text())
    with pytest.raises(SiloopError, match="fast_1p32V_m40C"):
        find_libs(tmp_path)


def test_platform_extracts_with_the_nominal_rules(tmp_path, spec):
    from siloop.block import platform
    from siloop.cells import catalogue
    libs = {c: REPO / "lib" / f"siloop_{c}.lib" for c in ("typ", "slow", "fast")}
    out = platform.write(tmp_path / "p", REPO / "lib" / "siloop.lef", tmp_path / "x.gds", libs, set(catalogue()))
    rules = re.findall(r"^export RCX_RULES = (\S+)$", (out / "config.mk").read_text(), re.M)
    typ = next(n for n in spec.pairs if n.startswith("typ_"))
    assert len(rules) == 1 and Path(rules[0]).name == spec.pairs[typ]
    assert Path(rules[0]).parent.parts[-3:] == ("libs.tech", "librelane", "openrcx")


# ------------------------------------------------------------------ the timing verdict's terms

SLOW, FAST, TYP = corners.CORNERS[1], corners.CORNERS[2], corners.CORNERS[0]


def _timing(corner, setup=1.0, hold=0.1, slew=0, cap=0):
    return sta.Timing(corner=corner, period=4.0, setup_slack=setup, hold_slack=hold, reg2reg_slack=2.0,
                      comb_delay=0.5, slew_violations=slew, cap_violations=cap)


@pytest.mark.parametrize("case,ok", [
    ({}, True),
    ({"slow": {"setup": -0.0001}}, False), ({"slow": {"setup": 0.0}}, True),
    ({"fast": {"hold": -0.0001}}, False), ({"fast": {"hold": 0.0}}, True),
    ({"slow": {"setup": None}}, False), ({"fast": {"hold": None}}, False),
    ({"slow": {"hold": -0.5}}, True), ({"fast": {"setup": -0.5}}, True),       # not judged there
    ({"typ": {"setup": -0.5, "hold": -0.5}}, True),
    ({"typ": {"slew": 1}}, False), ({"slow": {"cap": 1}}, False), ({"fast": {"slew": 1}}, False),
])
def test_timing_verdict_judges_setup_at_slow_and_hold_at_fast(case, ok):
    from siloop.block.flow import Result
    res = Result(inputs=None)
    res.timing = [_timing(c, **case.get(c.key, {})) for c in (TYP, SLOW, FAST)]
    assert res.timing_ok is ok
    res.timing = res.timing[:2]             # the fast row missing: undecided, never a pass
    assert res.timing_ok is False


STA_OUT = """worst slack max 1.5260
worst slack min 0.0409
SILOOP_DRV slew 0 cap 0
   2.8930   slack (MET)
SILOOP_REG2REG
   1.0000    1.0000 ^ input external delay
   1.8000   data arrival time
SILOOP_PERIOD 4
"""


def test_sta_output_read_and_garbled():
    t = sta.parse(STA_OUT, SLOW)
    assert (t.setup_slack, t.hold_slack, t.reg2reg_slack, t.slew_violations) == (1.526, 0.0409, 2.893, 0)
    assert t.comb_delay == pytest.approx(0.8) and t.ok
    # the least of two register paths, in both orders
    for a, b in (("2.8930", "0.5000"), ("0.5000", "2.8930")):
        two = STA_OUT.replace("   2.8930   slack (MET)", f"   {a}   slack (MET)\n   {b}   slack (MET)")
        assert sta.parse(two, SLOW).reg2reg_slack == 0.5
    assert sta.parse(STA_OUT.replace("0.0409", "INF"), FAST).hold_slack is None
    assert not sta.parse(STA_OUT.replace("0.0409", "INF"), FAST).ok
    assert not sta.parse(STA_OUT.replace("slew 0", "slew 2"), TYP).ok
    for old, new in (("worst slack min 0.0409\n", ""), ("worst slack max 1.5260", "worst slack max x"),
                     ("SILOOP_DRV slew 0 cap 0\n", ""), ("SILOOP_PERIOD 4\n", ""),
                     ("   2.8930   slack (MET)\n", "")):
        with pytest.raises(SiloopError):
            sta.parse(STA_OUT.replace(old, new), SLOW)


def test_extraction_without_its_input_stops(tmp_path):
    """OpenRCX with no routed block, or with a rules file the kit does not have, stops the run."""
    from siloop.block import rcx
    with pytest.raises(SiloopError, match="wrote no parasitics"):
        rcx.extract(tmp_path / "missing.odb", corners.CORNERS[1], tmp_path / "a")
    assert not list((tmp_path / "a").glob("*.spef"))
    bogus = corners.Corner("slow", "slow_1p08V_125C", "ihp-sg13g2.max.rules", "setup")
    with pytest.raises(SiloopError, match="kit file missing"):
        rcx.extract(tmp_path / "missing.odb", bogus, tmp_path / "b")
