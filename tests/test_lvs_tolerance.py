"""The W/L tolerance of each LVS setup, which the W damages sit just past and just inside:
KLayout's default compare of a MOS4 class (the kit deck sets none), measured by bisection, and
the kit Netgen setup's, read from its file; a setup without one is an error."""

import pytest

from siloop.errors import SiloopError
from siloop.kit import kit_file
from siloop.verify.lvs_tolerance import _klayout_matches, klayout_tolerance, netgen_tolerance


def test_klayout_tolerance_is_one_part_per_million():
    tol = klayout_tolerance()
    assert 0.99e-6 < tol < 1.01e-6, tol
    assert _klayout_matches(0.74, 0.9 * tol) and not _klayout_matches(0.74, 1.1 * tol)
    assert _klayout_matches(2.96, 0.9 * tol) and not _klayout_matches(2.96, 1.1 * tol)   # relative


def test_netgen_tolerance_from_the_kit_setup(tmp_path):
    assert netgen_tolerance("sg13_lv_nmos") == {"w": 0.01, "l": 0.01}
    assert netgen_tolerance("sg13_lv_pmos") == {"w": 0.01, "l": 0.01}
    text = kit_file("libs.tech", "netgen", "ihp-sg13g2_setup.tcl").read_text()
    bad = tmp_path / "setup.tcl"
    bad.write_text(text.replace("tolerance {w 0.01} {l 0.01}", "# tolerance removed"))
    with pytest.raises(SiloopError, match="no tolerance"):
        netgen_tolerance("sg13_lv_nmos", bad)
    bad.write_text(text.replace("tolerance {w 0.01} {l 0.01}", "tolerance {w 0.02} {l 0.03}", 2))
    assert netgen_tolerance("sg13_lv_nmos", bad) == {"w": 0.02, "l": 0.03}
