"""siloop.build.build from two threads of one process (the tests' and the sign-off's, which start
together): the calls take turns, so the second finds what the first built instead of drawing
every cell again beside it."""

import os
import threading
import time


def _fake_build_one(name):
    """Stands in for build_one in the pool's (forked) workers: logs when it ran."""
    t0 = time.time()
    time.sleep(0.3)
    with open(os.environ["SILOOP_TEST_BUILD_LOG"], "a") as fh:
        fh.write(f"{t0} {time.time()}\n")
    return name, True, 0.3


def test_two_threads_build_in_turn(monkeypatch, tmp_path):
    from siloop import build as b
    log = tmp_path / "calls.txt"
    monkeypatch.setenv("SILOOP_TEST_BUILD_LOG", str(log))
    monkeypatch.setattr(b, "build_one", _fake_build_one)
    monkeypatch.setattr(b, "write_library", lambda: None)
    threads = [threading.Thread(target=b.build, args=("sl_inv_1",), kwargs={"jobs": 1, "quiet": True})
               for _ in range(2)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    spans = sorted(tuple(map(float, line.split())) for line in log.read_text().splitlines())
    assert len(spans) == 2 and spans[0][1] <= spans[1][0], spans      # one after the other, never both at once
