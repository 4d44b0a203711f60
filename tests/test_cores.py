"""siloop.cores: every pool of the tool sized by the cores this process may use."""

import pytest


@pytest.mark.parametrize("affinity,env,jobs,want", [
    ({0, 1}, "", None, 2), ({0, 1, 2, 3, 4, 5, 6, 7}, "3", None, 3), ({0, 1}, "8", None, 2),
    ({0, 1}, "", 5, 5), ({0}, "0", None, 1)])
def test_pools_take_the_cores_this_process_may_use(monkeypatch, affinity, env, jobs, want):
    """A pool's size (siloop.cores.pool_size, which every pool of the tool uses): the cores the
    process may use (taskset), capped by SILOOP_JOBS; a count the caller gives stands."""
    import os
    from siloop import cores
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: affinity)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    monkeypatch.setenv("SILOOP_JOBS", env)
    assert cores.pool_size(jobs) == want


def test_no_pool_counts_the_machines_cores():
    """No source of the tool (nor a test) sizes anything by the machine's core count."""
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    hits = [f"{p.relative_to(root)}:{n}" for p in sorted([*root.glob("src/**/*.py"), *root.glob("tests/*.py")])
            for n, line in enumerate(p.read_text().splitlines(), 1) if "cpu_count(" in line and p.name != "test_cores.py"]
    assert not hits, hits
