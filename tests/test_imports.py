"""The package's layering: the builder and the views do not import the characteriser, the views
do not import the builder (no circle build -> views -> specify -> build), and the characteriser
is `siloop.charlib`, not a `siloop.lib` that shares its name with the repository's lib/."""

import subprocess
import sys

import pytest


def _loaded_after(module: str) -> set[str]:
    code = f"import sys, {module}; print(' '.join(m for m in sys.modules if m.startswith('siloop')))"
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return set(r.stdout.split())


@pytest.mark.parametrize("module, must_not", [
    ("siloop.views.verilog", {"siloop.build", "siloop.charlib"}),
    ("siloop.views.specify", {"siloop.build", "siloop.charlib"}),
    ("siloop.build", {"siloop.charlib"}),
])
def test_layering(module, must_not):
    loaded = _loaded_after(module)
    assert not (loaded & must_not), f"importing {module} loads {sorted(loaded & must_not)}"


def test_circle_is_caught():
    """The check itself: the characteriser's runner does load the builder."""
    assert "siloop.build" in _loaded_after("siloop.charlib.run")


def test_no_package_named_like_the_views_folder():
    r = subprocess.run([sys.executable, "-c", "import siloop.lib"], capture_output=True, text=True)
    assert r.returncode != 0 and "No module named 'siloop.lib'" in r.stderr
