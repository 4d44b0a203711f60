"""siloop strike: the pulse, the cell view, Qcrit sanity on extracted cells, bad input, div7.

Sanity facts that must hold (issue 6): Qcrit rises with a capacitor added on the node; the
minimum inverter's output Qcrit is of the order of its node charge C*VDD; a strike far below
Qcrit never upsets, far above always does (every tau of the sweep); a stored state of a
flip-flop flips and stays flipped; every strike of the divide-by-7 recovers within the bound. The
committed strike reports are what the current sources give (regenerated, or by their input keys).
"""

from __future__ import annotations

import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from siloop import reportstamp
from siloop.errors import SiloopError
from siloop.reportcmp import differences
from siloop.strike import campaign, committed, deck, divider, hardening, recovery, report
from siloop.strike.cellsrc import cell_info
from siloop.strike.corners import corner, parse_corners
from siloop.strike.netlist import extracted
from siloop.strike.nodecap import node_capacitance
from siloop.strike.nodes import drain_nodes, select
from siloop.strike.pulse import TAUS, peak_param, source
from siloop.strike.qcrit import find_qcrit
from siloop.strike.states import states
from siloop.template import load_hardening

import ringref

FF = divider.DEFAULT_FF        # sl_dff_1
TYP = corner("typ")
JOBS = int(os.environ.get("SILOOP_JOBS", "0")) or None    # default: one per core


# ---------------------------------------------------------------- quick

@pytest.mark.parametrize("tr,tf", TAUS)
def test_pulse_integrates_to_the_charge(tr, tf):
    q = 10e-15
    t = np.linspace(0, 40 * tf, 400001)
    i = peak_param(q, tr, tf) * (np.exp(-t / tf) - np.exp(-t / tr))
    assert abs(np.trapezoid(i, t) - q) / q < 1e-3


def test_pulse_polarity_lines():
    assert source("a", "x", "n", 1e-15, 5e-12, 1e-10, 0).startswith("Ia x VSS EXP(0 ")
    assert source("a", "x", "p", 1e-15, 5e-12, 1e-10, 0).startswith("Ia VDD x EXP(0 ")
    with pytest.raises(SiloopError):
        source("a", "x", "q", 1e-15, 5e-12, 1e-10, 0)


def test_kit_flip_flop_view_from_liberty():
    info = cell_info("sg13g2_dfrbpq_1")
    assert info.sequential and info.clock == "CLK" and info.data == "D" and info.q == "Q"
    assert info.ties == {"RESET_B": 1}
    assert [s.label for s in states(info)] == ["Q=0 CLK=0", "Q=0 CLK=1", "Q=1 CLK=0", "Q=1 CLK=1"]


def test_combinational_states_follow_the_function():
    sts = states(cell_info("sl_nor2_1"))
    assert [(s.label, s.expected["Y"]) for s in sts] == [
        ("A=0 B=0", 1), ("A=0 B=1", 0), ("A=1 B=0", 0), ("A=1 B=1", 0)]


def test_tristate_struck_only_while_it_drives():
    """Disabled, a tristate output belongs to the bus (another driver holds it): not a state of the cell."""
    for name, on in (("sl_ebuf_2", "E=1"), ("sl_einv_2", "E=1"), ("sg13g2_ebufn_2", "TE_B=0")):
        labels = [s.label for s in states(cell_info(name))]
        assert len(labels) == 2 and all(on in lab for lab in labels), (name, labels)


@pytest.mark.parametrize("bad", ["sl_nope_1", "sg13g2_nope_1"])
def test_unknown_cell(bad):
    with pytest.raises(SiloopError, match="unknown"):
        cell_info(bad)


def test_unknown_corner():
    with pytest.raises(SiloopError, match="unknown corner"):
        parse_corners("typ,hot")


def test_fill_cell_has_nothing_to_strike():
    with pytest.raises(SiloopError, match="fill"):
        cell_info("sl_fill_1")


# ---------------------------------------------------------------- slow: kit tools



@pytest.fixture(scope="module")
def inv():
    from siloop.build import build
    build("sl_inv_1", quiet=True)
    info = cell_info("sl_inv_1")
    ex = extracted(info)
    return info, ex, drain_nodes(ex.text)["Y"], states(info)[0]      # A=0: Y at 1, NMOS drain


@pytest.mark.slow
def test_drain_nodes_of_the_kit_flip_flop():
    nodes = drain_nodes(extracted(cell_info(FF)).text)
    assert "Q" in nodes and nodes["Q"].nmos and nodes["Q"].pmos
    assert len(nodes) >= 8                     # master, slave, clock and output nodes
    with pytest.raises(SiloopError, match="no drain node"):
        select(nodes, ["no_such_net"])


@pytest.mark.slow
def test_qcrit_rises_with_node_capacitance(inv):
    info, ex, y, st = inv
    base = find_qcrit(ex, info, TYP, st, y.nmos, "n").worst[1]
    more = find_qcrit(ex, info, TYP, st, y.nmos, "n", c_add=5e-15).worst[1]
    # 5 fF more on a ~6 fF node: at least the extra C*VDD/2 = 3 fC more charge is needed
    assert more > base + 3.0, (base, more)


@pytest.mark.slow
def test_inverter_qcrit_is_of_the_order_of_its_node_charge(inv):
    """0.5 <= Qcrit / (C*VDD) <= 5 for sl_inv_1's output (worst tau of the sweep).

    Lower limit: without any restoring current the pulse must still move C*VDD/2 to cross VDD/2,
    so a ratio under 0.5 means a wrong node or lost capacitance. Upper limit: the restoring
    transistor (~0.1 mA) returns about its current times the 100 ps fall of the worst pulse,
    i.e. a few C*VDD more; beyond 5 the node would be much stronger than its C explains.
    """
    info, ex, y, st = inv
    c = node_capacitance(ex, info, TYP, st, y.nmos, "n")
    q = find_qcrit(ex, info, TYP, st, y.nmos, "n").worst[1] * 1e-15
    ratio = q / (c * TYP.vdd)
    assert 2e-15 < c < 20e-15, c                # 2 fF load plus the drains and wiring
    assert 0.5 <= ratio <= 5.0, (q, c, ratio)


def _far(info, ex, st, site, pol, qc_fc):
    below = deck.strike(ex, info, TYP, st, site, pol, [deck.Trial(0.3 * qc_fc * 1e-15, *t) for t in TAUS])
    above = deck.strike(ex, info, TYP, st, site, pol, [deck.Trial(3.0 * qc_fc * 1e-15, *t) for t in TAUS])
    return below, above


@pytest.mark.slow
def test_far_below_never_far_above_always_combinational(inv):
    info, ex, y, st = inv
    r = find_qcrit(ex, info, TYP, st, y.nmos, "n")
    best = max(v["hi"] for v in r.per_tau.values())      # the largest Qcrit over the sweep
    worst = r.worst[1]
    below, above = _far(info, ex, st, y.nmos, "n", worst)
    assert not any(below)
    _, above = _far(info, ex, st, y.nmos, "n", best)
    assert all(above)


@pytest.mark.slow
def test_flip_flop_stored_state_flips_and_stays():
    """Kit flip-flop, Q=1 held with CLK=0 (slave latch holding): its slave node upsets."""
    info = cell_info(FF)
    ex = extracted(info)
    nodes = drain_nodes(ex.text)
    st = states(info)[2]                                  # Q=1 CLK=0
    volts = deck.probe(ex, info, TYP, [st], nodes)[st.label]
    fast = (TAUS[0],)
    found = None
    for net, dn in nodes.items():                         # the first node that upsets the state
        pol = "n" if volts[net] > TYP.vdd / 2 else "p"
        if dn.site(pol) is None or net == info.q:
            continue
        r = find_qcrit(ex, info, TYP, st, dn.site(pol), pol, taus=fast)
        if r.worst[1] is not None:
            found = (net, dn.site(pol), pol, r.worst[1])
            break
    assert found, "no node of the flip-flop flips its stored state"
    net, site, pol, qc = found
    below = deck.strike(ex, info, TYP, st, site, pol, [deck.Trial(0.3 * qc * 1e-15, *fast[0])])
    above = deck.strike(ex, info, TYP, st, site, pol, [deck.Trial(3.0 * qc * 1e-15, *fast[0])])
    assert below == [False] and above == [True], (net, qc)


@pytest.mark.slow
def test_ngspice_failure_is_one_error_and_writes_nothing(monkeypatch, inv):
    target = report.json_path("sl_inv_1", "typ")
    before = target.read_bytes() if target.is_file() else None
    monkeypatch.setattr(deck, "model_lib_line", lambda c: ".lib /no/such/cornerMOSlv.lib mos_tt")
    with pytest.raises(SiloopError, match="ngspice"):
        rec = campaign.run("sl_inv_1", "typ", quiet=True, use_cache=False)
        report.write_json(rec)
    assert (target.read_bytes() if target.is_file() else None) == before


@pytest.mark.slow
def test_div7_recovers_from_every_q_strike(tmp_path):
    """The full `siloop strike div7` run: each flip-flop's state struck (both drains, at every phase
    of divider.PHASES, clock high and low: master and slave latch) with twice the largest Qcrit of
    sl_dff_1's typ campaign: every strike corrupts the state, and FB_CLK is back in the 7-loop
    within the ring bound; the committed docs/reports/strike/div7_typ.md is this run's report,
    byte for byte but its stamp line."""
    ring = json.loads(open("tests/cases/ring.json").read())["7"]
    rec = divider.run("typ", ff=FF, quiet=True, jobs=JOBS, report_dir=tmp_path)
    fresh = (tmp_path / "div7_typ.md").read_text()
    assert f"at phases {', '.join(f'{p:g}' for p in divider.PHASES)} of the period" in fresh
    assert rec["bound"] == ring["longest_transient"] == ringref.mode(ringref.single(7)).longest
    assert rec["loop"] == ring["loop"]
    s = rec["strikes"]
    assert len(s) == 4 * 2 * len(divider.PHASES)
    # each strike changed the state (the struck node held it), recovered within the bound and left
    # the divider stepping as defined: the verdict held at its bound by tests/test_recovery.py
    assert not recovery.failures(rec), "\n".join(map(str, recovery.failures(rec)))
    assert {x["node"] for x in s if x["phase"] < 0.5}.isdisjoint({x["node"] for x in s if x["phase"] > 0.5})
    _same_report("div7_typ.md", reportstamp.read(fresh).body)


def _same_report(name: str, fresh_body: str, sections=None) -> None:
    """The committed strike report `name` has `fresh_body` (only the header and `sections`, e.g.
    ('typ',), when given): byte for byte, its stamp line aside."""
    committed_body = reportstamp.read(committed.path(name).read_text(), name).body
    if sections is not None:
        committed_body, fresh_body = _sections(committed_body, sections), _sections(fresh_body, sections)
    diff = differences(committed_body, fresh_body)
    assert not diff, (f"docs/reports/strike/{name} is not what the current sources give "
                      f"(`{committed.commands()[name]}`):\n" + "\n".join(diff))


def _sections(body: str, names) -> str:
    """The text before the first `## ` heading and the sections whose heading starts with a name."""
    parts = re.split(r"(?m)^(?=## )", body)
    return "\n".join(p.rstrip("\n") for p in parts[:1] + [p for p in parts[1:] if p[3:].split(" ")[0] in names])


@pytest.mark.slow
def test_committed_strike_reports_regenerated():
    """Afresh (each job's cache is keyed by its inputs): sl_inv_1 at every corner it reports,
    sl_nor2_1, sl_dff_1 at typ (the campaign the div7 test also runs) and the hardening evidence
    from that campaign; each committed report is this run's, byte for byte but its stamp line (the
    slow and fast sections of sl_dff_1 and the other flip-flop reports are held by their keys:
    test_committed_strike_reports_are_from_the_current_inputs). rules/hardening.toml's strike
    results are the evidence's."""
    for cell in ("sl_inv_1", "sl_nor2_1"):
        recs = {c: campaign.run(cell, c, jobs=JOBS, quiet=True) for c in committed.CELLS[cell]}
        _same_report(f"{cell}.md", reportstamp.read(report.markdown(cell, recs)).body)
    typ = campaign.run(FF, "typ", jobs=JOBS, quiet=True)
    fresh = reportstamp.read(report.markdown(FF, {"typ": typ})).body
    _same_report(f"{FF}.md", fresh, sections=("typ",))
    planted = re.sub(r"\| (\d+\.\d) \|", lambda m: f"| {float(m[1]) + 0.1:.1f} |", fresh, count=1)
    with pytest.raises(AssertionError, match="not what the current sources give"):
        _same_report(f"{FF}.md", planted, sections=("typ",))    # one Qcrit 0.1 fC off fails
    ev = hardening.evidence(FF, "typ", typ)
    _same_report("hardening.md", reportstamp.read(hardening.markdown(ev)).body)
    finite = sorted(r["qcrit_fC"] for r in typ["results"] if r["qcrit_fC"] is not None)
    assert ev["qs_fC"] == finite[0] < finite[-1]           # the least of this run's records, not the greatest
    assert hardening.failing_choices(ev) == []
    table = load_hardening()
    for entry, rows, axis, at in (("storage_drain_spacing", ev["storage_drain_spacing"], "spacing_um", "value"),
                                  ("tap_distance", ev["tap_distance"], "tap_um", "tap"),
                                  ("guard_ring_width", ev["guard_ring_width"], "ring_um", "ring")):
        res = table[entry]["strike_result"]
        assert res[axis] == pytest.approx([r[at] for r in rows]), entry
        assert res["meets"] == [r["ok"] for r in rows], entry


@pytest.mark.slow
def test_committed_strike_reports_are_from_the_current_inputs():
    """Every report under docs/reports/strike is one `make strike` writes, unedited since (its stamp's
    digest), and made from the inputs the current sources give (its key: the cells' extractions,
    the strike sources each report's numbers come from, the corners, rules/hardening.toml)."""
    on_disk = sorted(p.name for p in committed.DOCS.glob("*") if p.is_file())
    assert on_disk == sorted(committed.commands()), "a strike report no command of `make strike` writes"
    recipe = Path("Makefile").read_text().split("\nstrike:", 1)[1].split("\n\n", 1)[0]
    made = [ln.split("strike", 1)[1].strip() for ln in recipe.splitlines() if "$(SILOOP) strike" in ln]
    assert sorted(made) == sorted(c.removeprefix("siloop strike ") for c in committed.commands().values())
    texts = {name: committed.path(name).read_text() for name in committed.commands()}
    want = {name: committed.expected_key(name) for name in texts}
    problems = [p for name in texts for p in reportstamp.problems(texts[name], want[name], name)]
    assert not problems, "\n".join(problems)
    # planted: one report made from other inputs, one edited; each fails alone, the rest pass
    for name, edit in (("sl_dff_2.md", lambda t: t.replace(f"inputs {want['sl_dff_2.md']},", "inputs 0000,")),
                       ("hardening.md", lambda t: t.replace("| yes |", "| no |", 1))):
        planted = dict(texts, **{name: edit(texts[name])})
        assert planted[name] != texts[name]
        failed = {n for n in planted if reportstamp.problems(planted[n], want[n], n)}
        assert failed == {name}
