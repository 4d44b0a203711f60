"""Fixtures shared by test modules: the one sign-off batch of the library (``siloop.signoff``),
started in the background.

The batch holds every built cell, the abutment pair array and strip, the storage case and every
damaged copy of the damage matrix; the kit DRC, the kit LVS, our deck and Magic + Netgen run once
over it. When the collected tests use it, it starts in a thread as soon as collection ends, so
its long kit DRC runs beside the tests that come first (on two cores one of them would otherwise
wait on the DRC alone); the ``signoff`` fixture waits for it and raises what it raised. Its
verdicts are cached by input hash under build/signoff/, so a second session reads them back.
``shared_case`` finds a case of ../shared/cases (the issues' known answers) for the tests that run it;
``shared_spec`` reads ../shared/SPEC.md for the tests that hold the product to its stated values.
"""

import threading

import pytest

_JOBS: dict = {}        # background job name -> {"thread", then "result" or "error"}


def _signoff_work():
    from siloop import signoff
    return signoff.run(quiet=True)


# a session fixture of this name -> the work it waits for, started in a thread of its own as soon
# as collection ends when a collected test uses the fixture
BACKGROUND = {"signoff": _signoff_work}


def _start(name: str) -> None:
    if name in _JOBS:
        return
    job = _JOBS[name] = {}

    def work():
        try:
            job["result"] = BACKGROUND[name]()
        except BaseException as exc:          # re-raised in the fixture, in the test that asks
            job["error"] = exc
    job["thread"] = threading.Thread(target=work, name=name, daemon=True)
    job["thread"].start()


def _wait(name: str):
    _start(name)
    job = _JOBS[name]
    if "thread" in job:
        job["thread"].join()
    if "error" in job:
        raise job["error"]
    return job["result"]


@pytest.hookimpl(trylast=True)          # after -m / -k have deselected what will not run
def pytest_collection_modifyitems(session, config, items):
    if config.option.collectonly:        # nothing will run
        return
    for name in BACKGROUND:
        if any(name in getattr(item, "fixturenames", ()) for item in items):
            _start(name)


def pytest_sessionfinish(session, exitstatus):
    """Leave no tool running behind the session (a run stopped early still waits for it)."""
    for job in _JOBS.values():
        if "thread" in job:
            job["thread"].join()


@pytest.fixture(scope="session")
def signoff():
    return _wait("signoff")


def _shared(rel: str, env: str):
    """``shared/<rel>`` (the mission's folder: SPEC.md, the cases ``c-*``): $<env>, else beside this
    checkout or one of its parents, else beside the repository it was cloned from (a clean clone
    in a temporary folder)."""
    import os
    import subprocess
    from pathlib import Path
    if os.environ.get(env):
        return Path(os.environ[env])
    repo = Path(__file__).resolve().parents[1]
    roots = [repo]
    origin = subprocess.run(["git", "-C", str(repo), "remote", "get-url", "origin"], capture_output=True,
                            text=True).stdout.strip().removeprefix("file://")
    if origin and Path(origin).is_dir():
        roots.append(Path(origin).resolve())
    for root in roots:
        for folder in (root, *root.parents):
            if (folder / "shared" / rel).exists():
                return folder / "shared" / rel
    return None


@pytest.fixture(scope="session")
def shared_case():
    """``shared_case(name)``: the folder of a shared case; a case not found fails the test that
    asks (a check that cannot run is never a pass)."""
    def find(name: str):
        root = _shared("cases", "SILOOP_SHARED_CASES")
        if root is None or not (root / name).is_dir():
            pytest.fail(f"shared case {name} not found (looked beside the checkout and its origin; "
                        f"set SILOOP_SHARED_CASES to the folder holding it)")
        return root / name
    return find


@pytest.fixture(scope="session")
def shared_spec():
    """The text of the mission's SPEC.md (the spec the block's constraints are held to); not found
    fails the test that asks."""
    path = _shared("SPEC.md", "SILOOP_SHARED_SPEC")
    if path is None or not path.is_file():
        pytest.fail("shared/SPEC.md not found (looked beside the checkout and its origin; "
                    "set SILOOP_SHARED_SPEC to the file)")
    return path.read_text()


@pytest.fixture(scope="session")
def shuttle_run(tmp_path_factory):
    """One whole `siloop shuttle` run of the divider bank on lib/ (a few minutes, 2 cores), shared
    by the tests that judge the block: its flow.Result."""
    from pathlib import Path
    from siloop.block import flow
    lib_dir = Path(__file__).resolve().parents[1] / "lib"
    if not (lib_dir / "siloop_typ.lib").is_file():
        pytest.fail("lib/siloop_typ.lib missing: the shuttle needs our Liberty (`siloop lib`)")
    return flow.run(tmp_path_factory.mktemp("shuttle") / "shuttle", lib_dir, cores=2, say=lambda *_: None)
