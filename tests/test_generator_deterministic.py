"""The generator draws the same layout whatever Python's string-hash seed (no set-order leaks)."""

import os
import subprocess
import sys

SCRIPT = """
import hashlib
from siloop.cells import catalogue
from siloop.layout.cell import generate
h = hashlib.sha1()
for name, spec in catalogue().items():
    h.update(name.encode() + repr(sorted(generate(spec).shapes.rects, key=repr)).encode())
print(h.hexdigest())
"""


def _start(seed: str) -> subprocess.Popen:
    env = dict(os.environ, PYTHONHASHSEED=seed)
    return subprocess.Popen([sys.executable, "-c", SCRIPT], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, env=env)


def test_layout_independent_of_hash_seed():
    runs = [_start(s) for s in ("0", "12345")]          # both at once: two cores
    digests = set()
    for p in runs:
        out, err = p.communicate(timeout=600)
        assert p.returncode == 0, err
        digests.add(out.strip())
    assert len(digests) == 1
