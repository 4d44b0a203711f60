"""Every capacitor once in the R+C netlists (verify/rcmerge.py; issue 20's extraction decision).

Quick: the merge on small netlists written here (the shape of Magic 8.3.629's output): every net's
total and every pair's coupling is the C-only netlist's, ground capacitance spread over a net's
nodes in the R+C netlist's proportions, couplings on the anchors; a net the R+C netlist lacks, a
.ext without a substrate, a netlist without .ends is an error.
Slow: on every catalogue cell, the characteriser's netlist (charlib/netlist.rc_netlist) against
Magic's C-only netlist of the same run (within the prepared netlist's 4-digit rounding) and of
another Magic run without extresist (within 1 % a net, 2 % a pair); and Magic's own R+C netlist
of sl_inv_1 still counting net A's couplings twice (the reason for the merge: if Magic stops
doing it, this fails and the merge can go).
"""

from __future__ import annotations

import pytest

from siloop.build import gds_of
from siloop.cells import catalogue
from siloop.errors import SiloopError
from siloop.verify import rcmerge
from siloop.verify.extract import magic_extract

# Magic's R+C shape: A's ground capacitance (0.669 fF) already holds its couplings to VDD and Y,
# which it writes again as couplings; the C-only netlist of the same .ext has them once.
RC = """* test
.subckt inv VSS VDD Y A
X0 Y.t1 A.t1 VDD.t1 VDD.t0 sg13_lv_pmos w=1.12u l=0.13u
X1 Y.t0 A.t0 VSS.t1 VSS.t0 sg13_lv_nmos w=0.74u l=0.13u
R0 Y Y.t0 8.7
R1 Y Y.t1 6.8
R2 A.n0 A.t1 15.8
R3 A.n0 A.t0 15.0
R4 A A.n0 0.07
R5 VDD VDD.t1 6.0
R6 VSS VSS.t1 8.8
C0 A VDD 0.168f
C1 A VSS 0.100f
C2 A Y 0.256f
C3 A.n0 VSS 0.300f
C4 A.t0 VSS 0.100f
C5 A.t1 VSS 0.169f
C6 VDD VSS 0.494f
C7 VDD Y 0.2f
C8 VSS Y 0.711f
.ends
"""
C_ONLY = """* test
.subckt inv VSS VDD Y A
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 A Y 0.256f
C1 VDD Y 0.2f
C2 VDD A 0.168f
C3 Y VSS 0.255f
C4 A VSS 0.245f
C5 VDD VSS 0.126f
.ends
"""


def test_merge_counts_every_capacitor_once():
    out = rcmerge.merge(RC, C_ONLY, "VSS")
    assert rcmerge.totals(out, "VSS") == pytest.approx(rcmerge.totals(C_ONLY, "VSS"), rel=1e-9)
    before = rcmerge.totals(RC, "VSS")
    assert before[("A", "VSS")] == pytest.approx(0.669e-15)        # the double count, as planted
    assert out.count("\nR") == RC.count("\nR") and out.count("\nX") == 2


def test_ground_capacitance_keeps_the_rc_proportions():
    caps = {(a, b): rcmerge.farads(v) for line in rcmerge.merge(RC, C_ONLY, "VSS").splitlines()
            if line.startswith("C") for _, a, b, v in [line.split()]}
    a_nodes = {a: v for (a, b), v in caps.items() if b == "VSS" and rcmerge.net_of(a) == "A"}
    assert set(a_nodes) == {"A", "A.n0", "A.t0", "A.t1"}
    assert sum(a_nodes.values()) == pytest.approx(0.245e-15)
    assert a_nodes["A.n0"] / a_nodes["A.t0"] == pytest.approx(3.0, rel=1e-5)       # 0.300 : 0.100 in RC
    assert a_nodes["A.t1"] / a_nodes["A"] == pytest.approx(1.69, rel=1e-5)
    assert caps[("A", "Y")] == pytest.approx(0.256e-15)                     # on the anchors
    assert caps[("VDD", "Y")] == pytest.approx(0.2e-15)


def test_internal_net_anchors_on_its_heaviest_node():
    """A net with no node of its own name (an internal net: a_7_9.n0, a_7_9.t9) takes its
    couplings on its node with the most ground capacitance in the R+C netlist."""
    rc = RC.replace(".ends", "R7 a_7_9.t9 a_7_9.n0 3.0\nC9 a_7_9.n0 VSS 0.4f\nC10 a_7_9.t9 VSS 0.1f\n.ends")
    c = C_ONLY.replace(".ends", "C6 a_7_9# VSS 0.3f\nC7 a_7_9# Y 0.05f\n.ends")
    out = rcmerge.merge(rc, c, "VSS")
    assert "a_7_9.n0 Y 0.05f" in out
    tot = rcmerge.totals(out, "VSS")
    assert tot[("VSS", "a_7_9")] == pytest.approx(0.3e-15)
    assert "a_7_9.n0 VSS 0.24f" in out and "a_7_9.t9 VSS 0.06f" in out


@pytest.mark.parametrize("bad, why", [
    (C_ONLY.replace(".ends", "C9 B VSS 1f\n.ends"), "no node"),
    (C_ONLY.replace(".ends", "C9 A A 1f\n.ends"), "one net"),
    (C_ONLY.replace("0.245f", "0.24x"), "not understood"),
])
def test_bad_c_only_netlist_is_an_error(bad, why):
    with pytest.raises(SiloopError, match=why):
        rcmerge.merge(RC, bad, "VSS")


def test_bad_rc_netlist_or_ext_is_an_error():
    with pytest.raises(SiloopError, match="no .ends"):
        rcmerge.merge(RC.replace(".ends", ""), C_ONLY, "VSS")
    with pytest.raises(SiloopError, match="substrate"):
        rcmerge.merge(RC, C_ONLY, "GND")
    with pytest.raises(SiloopError, match="substrate"):
        rcmerge.substrate('node "A" 1 2 3\n')
    assert rcmerge.substrate('tech x\nsubstrate "VSS" 0 0 0 -40 m1 1 2\n') == "VSS"


def _nets(pairs: dict) -> dict[str, float]:
    out: dict[str, float] = {}
    for (a, b), v in pairs.items():
        out[a] = out.get(a, 0.0) + v
        out[b] = out.get(b, 0.0) + v
    return out


@pytest.mark.slow
@pytest.mark.parametrize("cell", sorted(c for c, s in catalogue().items() if s.kind != "physical"))
def test_characteriser_netlist_has_the_c_only_capacitances(cell, tmp_path):
    """The netlist every simulation of the cell reads (charlib/netlist.rc_netlist):
    - against Magic's C-only netlist of the same run: every pair within the prepared netlist's
      rounding (4 digits; 0.05 %);
    - against another Magic run without extresist at all: every net's total within 1 % and every
      pair within 2 % or 0.02 fF (``extract do resistance`` moves a net's capacitance to the
      substrate slightly: at most 0.8 % of a net's total and 1.7 % (0.013 fF) of a pair over the
      catalogue, measured 2026-12-18)."""
    from siloop.charlib.netlist import EXTRACT_DIR, rc_netlist
    rc, _ = rc_netlist(gds_of(cell), cell)
    got = rcmerge.totals(rc.read_text(), "VSS")
    same = rcmerge.totals((EXTRACT_DIR / cell / f"{cell}_rc_c.spice").read_text(), "VSS")
    assert same, cell
    off = {k: (same.get(k, 0.0), got.get(k, 0.0)) for k in set(same) | set(got)
           if abs(same.get(k, 0.0) - got.get(k, 0.0)) > 1e-3 * same.get(k, 0.0) + 1e-21}
    assert not off, (cell, "same run", off)
    other = rcmerge.totals(magic_extract(gds_of(cell), cell, tmp_path, rc=False, caps=True).read_text(), "VSS")
    off = {k: (other.get(k, 0.0), got.get(k, 0.0)) for k in set(other) | set(got)
           if abs(other.get(k, 0.0) - got.get(k, 0.0)) > max(0.02 * other.get(k, 0.0), 0.02e-15)}
    assert not off, (cell, "other run", off)
    want, have = _nets(other), _nets(got)
    assert set(want) == set(have), cell
    off = {n: (want[n], have[n]) for n in want if abs(want[n] - have[n]) > 0.01 * want[n]}
    assert not off, (cell, "net totals", off)


@pytest.mark.slow
def test_magic_rc_output_still_counts_port_couplings_twice(tmp_path):
    """Why the merge exists (measured 2026-12-18): Magic's own R+C netlist of sl_inv_1 gives
    net A 1.092 fF in all where its C-only netlist of the same .ext gives 0.669 fF."""
    magic_extract(gds_of("sl_inv_1"), "sl_inv_1", tmp_path, rc=True, caps=True)
    raw = rcmerge.totals((tmp_path / "sl_inv_1_rc_magic.spice").read_text(), "VSS")
    once = rcmerge.totals((tmp_path / "sl_inv_1_rc_c.spice").read_text(), "VSS")
    a_raw = sum(v for k, v in raw.items() if "A" in k)
    a_once = sum(v for k, v in once.items() if "A" in k)
    assert a_raw / a_once > 1.5, (a_raw, a_once)
