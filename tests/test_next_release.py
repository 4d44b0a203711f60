"""What SPEC.md's next release names and nothing has built yet stands in docs/unmet.md ("not
built"): the triple-redundant flip-flop with its voter, the bus keeper, and the 16/17 divider of
"A New Dual-Modulus Divider Circuit Technique" (section 2, the pulse-swallow concept). Each is
looked for where it would be built; its row goes stale (and this fails) once it is there."""

import pytest

from siloop.build import REPO
from siloop.cells import catalogue
from siloop.unmet import gate

NEXT = {
    "triple-redundant flip-flop with voter (spec, next release)":
        lambda cells: "sl_tmrdff_1" in cells and "sl_maj3_1" in cells,
    "bus keeper (spec, next release)":
        lambda cells: any("keeper" in n or "keeper" in s.description for n, s in cells.items()),
    "16/17 dual-modulus divider, pulse-swallow (spec, next release)":
        lambda cells: (REPO / "blocks" / "div16_17").is_dir(),
}


@pytest.mark.parametrize("figure", list(NEXT))
def test_next_release_built(figure):
    built = NEXT[figure](catalogue())
    gate(figure, met=built, measured="built" if built else "not built", rel=None)
