"""The list of unmet figures (docs/unmet.md) and its gates: a missed aim without a row fails, a
stale row fails, an out-of-date measured value fails; every row names where it is measured;
`siloop release` refuses, in one line naming the rows, while the list holds one; the CI-time row
is gated by .ci/run. Also the other CI gates of .ci/: a missing tool fails naming it, and a tree
dirty by one file fails naming it."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from siloop import tools, unmet
from siloop.cli import main
from siloop.errors import SiloopError

REPO = Path(__file__).resolve().parents[1]
HEAD = "| figure | aim | measured | where | since |\n|---|---|---|---|---|\n"
ROW = "| pin cap of x | within 5 % | 35.2 % | tests/test_x.py::test_y | 2026-12-16 |\n"


@pytest.fixture
def table(tmp_path):
    p = tmp_path / "unmet.md"
    p.write_text("# Unmet\n\n" + HEAD + ROW)
    return p


def test_missed_aim_without_a_row_fails(table):
    with pytest.raises(AssertionError, match="aim missed and not in docs/unmet.md: 'pin cap of y'"):
        unmet.gate("pin cap of y", met=False, measured="6.0 %", path=table)


def test_stale_row_fails(table):
    with pytest.raises(AssertionError, match="stale row in docs/unmet.md: 'pin cap of x' is met now"):
        unmet.gate("pin cap of x", met=True, measured="4.9 %", path=table)


def test_row_agreeing_with_the_measurement_passes(table):
    unmet.gate("pin cap of x", met=False, measured="35.2 %", path=table)
    unmet.gate("pin cap of x", met=False, measured="36.9 %", path=table)        # within 5 % of 35.2
    unmet.gate("pin cap of y", met=True, measured="4.9 %", path=table)


def test_row_with_an_old_measured_value_fails(table):
    with pytest.raises(AssertionError, match="says '35.2 %' but it measures '37.1 %'"):
        unmet.gate("pin cap of x", met=False, measured="37.1 %", path=table)     # 5.1 % off


@pytest.mark.parametrize("text,msg", [
    ("# Unmet\n", "no table"),
    ("| figure | aim | measured |\n|---|---|---|\n", "header must be"),
    (HEAD + "| a | b | c | d |\n", "needs 5 non-empty cells"),
    (HEAD + ROW + ROW, "listed twice"),
])
def test_malformed_list_is_a_one_line_error(tmp_path, text, msg):
    p = tmp_path / "unmet.md"
    p.write_text(text)
    with pytest.raises(SiloopError, match=msg) as exc:
        unmet.rows(p)
    assert "\n" not in str(exc.value)


def test_every_row_names_where_it_is_measured():
    """`where` is a test that exists and calls the gate, .ci/run, a benchmark that prints the
    figure (speed is measured in a benchmark, never asserted in a test), or 'no check yet
    (issue N)'."""
    for row in unmet.rows().values():
        if row.where == ".ci/run":
            assert row.figure == unmet.CI_FIGURE
            assert "--ci-time" in (REPO / ".ci" / "run").read_text()
            continue
        if re.fullmatch(r"bench/\w+\.py", row.where):
            assert (REPO / row.where).is_file(), f"{row.figure}: {row.where} does not exist"
            continue
        if re.fullmatch(r"no check yet \(issue \d+\)", row.where):
            continue
        m = re.fullmatch(r"(tests/test_\w+\.py)::(test_\w+)", row.where)
        assert m, f"{row.figure}: where {row.where!r} names no test"
        src = (REPO / m[1]).read_text()
        body = re.search(rf"^def {m[2]}\(.*?(?=^\S|\Z)", src, re.M | re.S)
        assert body, f"{row.figure}: {row.where} does not exist"
        assert "gate(" in body.group(0), f"{row.figure}: {row.where} does not call the unmet gate"


def test_release_refuses_while_the_list_holds_rows(table, monkeypatch, capsys):
    monkeypatch.setattr(unmet, "UNMET", table)
    assert main(["release"]) == 1
    err = capsys.readouterr().err.strip()
    assert "\n" not in err and err.startswith("siloop release: error: 1 unmet figure(s)")
    assert "pin cap of x" in err


def test_release_refuses_with_the_committed_list():
    if not unmet.rows():
        return                          # an empty list is the release's own business (tested above)
    r = subprocess.run([str(REPO / ".venv" / "bin" / "siloop"), "release"], capture_output=True, text=True,
                       cwd=REPO)
    assert r.returncode == 1 and len(r.stderr.strip().splitlines()) == 1
    assert all(f in r.stderr for f in unmet.rows())


def test_ci_time_row_gated_both_ways(tmp_path, monkeypatch):
    p = tmp_path / "unmet.md"
    p.write_text(HEAD + f"| {unmet.CI_FIGURE} | 60 min | 95 min | .ci/run | 2026-12-16 |\n")
    monkeypatch.setattr(unmet, "UNMET", p)
    assert unmet.ci_time(7000, 3601, 2) is None                     # 2 cores, 1 s over: the row stands
    assert "stale row" in unmet.ci_time(7000, 3599, 2)              # 1 s under: the row is stale
    assert unmet.ci_time(2 * 3601, 1000, 8) is None                 # 8 cores, CPU / 2 over: missed
    assert unmet.ci_time(2 * 3599, 1000, 8) is None                 # CPU / 2 under: undecided
    p.write_text(HEAD)
    assert "aim missed" in unmet.ci_time(7000, 3601, 2)
    assert "aim missed" in unmet.ci_time(2 * 3601, 1000, 8)         # a miss is proven on 8 cores too
    assert unmet.ci_time(7000, 3599, 2) is None
    assert unmet.ci_time(2 * 3599, 1000, 8) is None                 # never called met from 8 cores


# ---------------------------------------------------------------- the other CI gates

def test_every_tool_is_present_here():
    assert tools.check() == []


@pytest.mark.parametrize("name", ["sta", "ngspice", "magic"])
def test_a_missing_tool_fails_naming_it(tmp_path, monkeypatch, name):
    """PATH with every tool but `name` (links in a folder of our own)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for t in tools.TOOLS:
        exe = shutil.which(t)
        if exe and t != name:
            (bin_dir / t).symlink_to(exe)
    env = dict(os.environ, PATH=str(bin_dir))
    lines = tools.check(env)
    assert len(lines) == 1 and lines[0].startswith(f"{name} not found on PATH: it comes from"), lines
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(AssertionError, match=f"^{name} not found"):
        tools.require(name)


@pytest.mark.parametrize("var,value,msg", [("FLOW_HOME", "nokit", "FLOW_HOME=nokit"),
                                           ("PDK_ROOT", "nokit", "PDK_ROOT=nokit holds no ihp-sg13g2"),
                                           ("PYTHON_EXE", "", "PYTHON_EXE is not set")])
def test_a_missing_flow_kit_or_python_fails_naming_it(var, value, msg):
    env = dict(os.environ, **{var: value})
    lines = tools.check(env)
    assert len(lines) == 1 and msg in lines[0], lines


def _git(cwd, *args):
    subprocess.run(["git", *args], cwd=cwd, check=True, capture_output=True,
                   env=dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t",
                            GIT_COMMITTER_EMAIL="t@t"))


def test_a_tree_dirty_by_one_file_fails_naming_it(tmp_path):
    _git(tmp_path, "init", "-q")
    (tmp_path / ".gitignore").write_text("build/\n")
    (tmp_path / "a.lib").write_text("x\n")
    _git(tmp_path, "add", ".")
    _git(tmp_path, "commit", "-qm", "c")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "out.gds").write_text("ignored\n")
    script = REPO / ".ci" / "clean-tree"
    r = subprocess.run(["bash", str(script)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    (tmp_path / "a.lib").write_text("y\n")
    r = subprocess.run(["bash", str(script)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 1 and "a.lib" in r.stderr and len(r.stderr.strip().splitlines()) == 2, r.stderr
