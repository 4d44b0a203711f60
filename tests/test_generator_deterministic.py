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


def _digest(seed: str) -> str:
    env = dict(os.environ, PYTHONHASHSEED=seed)
    r = subprocess.run([sys.executable, "-c", SCRIPT], capture_output=True, text=True, env=env, timeout=600)
    assert r.returncode == 0, r.stderr
    return r.stdout.strip()


def test_layout_independent_of_hash_seed():
    digests = {_digest(s) for s in ("0", "12345")}
    assert len(digests) == 1
