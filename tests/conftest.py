"""Fixtures shared by test modules: the one sign-off batch of the library (``siloop.signoff``).

The batch holds every built cell, the abutment pair array and strip, the storage case and every
damaged copy of the damage matrix; the kit DRC, the kit LVS, our deck and Magic + Netgen run once
over it. When the collected tests use it, it starts in a thread as soon as collection ends, so
its long kit DRC runs beside the tests that come first (on two cores one of them would otherwise
wait on the DRC alone); the ``signoff`` fixture waits for it and raises what it raised. Its
verdicts are cached by input hash under build/signoff/, so a second session reads them back.
"""

import threading

import pytest

_RUN: dict = {}


def _start() -> None:
    if "thread" in _RUN:
        return

    def work():
        from siloop import signoff
        try:
            _RUN["result"] = signoff.run(quiet=True)
        except BaseException as exc:          # re-raised in the fixture, in the test that asks
            _RUN["error"] = exc
    _RUN["thread"] = threading.Thread(target=work, name="signoff", daemon=True)
    _RUN["thread"].start()


@pytest.hookimpl(trylast=True)          # after -m / -k have deselected what will not run
def pytest_collection_modifyitems(session, config, items):
    if any("signoff" in getattr(item, "fixturenames", ()) for item in items):
        _start()


def pytest_sessionfinish(session, exitstatus):
    """Leave no tool running behind the session (a run stopped early still waits for it)."""
    if "thread" in _RUN:
        _RUN["thread"].join()


@pytest.fixture(scope="session")
def signoff():
    _start()
    _RUN["thread"].join()
    if "error" in _RUN:
        raise _RUN["error"]
    return _RUN["result"]
