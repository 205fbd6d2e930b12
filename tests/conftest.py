"""Listed misses: a test case that fails and stays in.

A case marked `@pytest.mark.miss("durloom:miss:NAME")` is a known failing case of the project's
own. It runs every time; its failure is reported as expected (xfail, strict) and does not fail
the suite, but only while `signoff/pending` lists the same key. Only a failed assertion is the
expected miss: a crash with any other exception fails the suite. If the case starts to pass, the
strict xfail fails the suite, so the row leaves the list with the fix. A miss whose row is
missing from the list fails at collection.
"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# pytester runs a small session of its own: tests/test_conftest_miss.py holds this hook to it.
pytest_plugins = ["pytester"]


def pending_keys(path: Path = ROOT / "signoff" / "pending") -> set[str]:
    keys = set()
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def pytest_configure(config):
    config.addinivalue_line("markers", "miss(key): a failing case of the project's own, listed in signoff/pending")


def pytest_collection_modifyitems(config, items):
    listed = pending_keys()
    for item in items:
        marker = item.get_closest_marker("miss")
        if marker is None:
            continue
        key = marker.args[0] if marker.args else ""
        if not key.startswith("durloom:miss:") or key not in listed:
            raise pytest.UsageError(f"{item.nodeid}: miss {key!r} is not a durloom:miss: row of signoff/pending")
        # The listed miss: run it, expect its assertion to fail, and fail the suite if it passes
        # or if it crashes (a crash says nothing about the miss and would hide under it).
        item.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed miss {key}"))


@pytest.fixture
def kit_root():
    """The kit's root: $PDK_ROOT or /opt/pdk. Missing is a failure, not a skip."""
    import os
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    assert (root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").is_file(), \
        f"the sky130A kit is not under {root}"
    return root


@pytest.fixture(scope="session")
def bridge_sim_tt27():
    """The run folder of the sign-off's own `bridge` bench at tt_27 (`signoff sim`, about 3 s): its
    header.spice (the sign-off's models), cells.spice (the extracted bridge) and figures.txt."""
    import subprocess
    done = subprocess.run(["signoff", "sim", "signoff/frontend.toml", "bridge", "--corner", "tt_27"],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and "row bridge_kcl, met" in done.stdout, done.stdout + done.stderr
    run = ROOT / "build" / "signoff" / "frontend.sim.bridge" / "spec" / "bridge" / "tt_27"
    for name in ("header.spice", "cells.spice", "figures.txt"):
        assert (run / name).is_file(), f"signoff sim left no {name} in {run}"
    return run
