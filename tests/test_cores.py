"""siloop.cores: every pool of the tool sized by the cores this process may use, and the kit DRC's
threads with them."""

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


def test_kit_drc_threads_are_the_cores_this_process_may_use(monkeypatch, tmp_path):
    """run_drc.py's own default for its threads (``--density_thr``, every deck's) is the machine's
    core count: siloop passes the pool size instead, unless the caller gives one."""
    import os
    from siloop.verify import drc
    seen = []

    def fake_run_tool(cmd, cwd, log, timeout):
        seen.append(cmd)
        (tmp_path / "x_full.lyrdb").write_text("<report-database><items/></report-database>")
        return type("P", (), {"returncode": 0})()
    monkeypatch.setattr(drc, "run_tool", fake_run_tool)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setenv("SILOOP_JOBS", "")
    gds = tmp_path / "a.gds"
    gds.write_bytes(b"")
    drc.run_drc(gds, "a", tmp_path)
    drc.run_drc(gds, "a", tmp_path, extra_args=["--density_thr=5"])
    assert [[a for a in c if a.startswith("--density_thr")] for c in seen] == [["--density_thr=2"], ["--density_thr=5"]]


def test_block_drc_runs_one_klayout_per_deck(monkeypatch, tmp_path):
    """The block's kit DRC (density and antenna on): its threads the cores given, and no --mp
    (with it run_drc.py runs each rule table as a KLayout of its own, each reading the block)."""
    from siloop.block import signoff
    seen = []
    monkeypatch.setattr(signoff, "run_drc", lambda gds, top, work, density, extra_args: seen.append((density, extra_args)))
    signoff.drc(tmp_path / "b.gds", "b", tmp_path / "drc", 2)
    assert seen == [(True, ["--antenna", "--density_thr=2"])]
