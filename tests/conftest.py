"""Listed misses: a test case that fails and stays in.

A case marked `@pytest.mark.miss("durloom:miss:NAME")` is a known failing case of the project's
own. It runs every time; its failure is reported as expected (xfail, strict) and does not fail
the suite, but only while `signoff/pending` lists the same key. Only a failed assertion is the
expected miss: a crash with any other exception fails the suite. If the case starts to pass, the
strict xfail fails the suite, so the row leaves the list with the fix. A miss whose row is
missing from the list fails at collection.
"""

import math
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


# Recorded results are compared within this relative tolerance, never bit for bit. A figure computed
# again from the same inputs differs only by rounding in numpy and scipy. The largest move seen is
# 1.3e-13, the flat xhigh_po's TC1 when tests/test_study_split.py analyses its recorded sweeps with
# numpy 2.5.5 and scipy 1.18.1 instead of 2.4.6 and 1.17.1. A figure moved by 1e-9 still fails.
RESULT_REL = 1e-10


def result_differences(got, want, rel: float = RESULT_REL, where: str = "") -> list[str]:
    """Where `got` differs from the recorded `want`: a number that is a float on either side by more
    than `rel` of the larger of the two, anything else (keys, lengths, integers, strings, None) at
    all. There is no absolute floor, so a recorded 0.0 must come out as zero."""
    if isinstance(want, dict) and isinstance(got, dict):
        found = [f"{where}/{key}: missing" for key in want if key not in got]
        found += [f"{where}/{key}: not recorded" for key in got if key not in want]
        for key in want.keys() & got.keys():
            found += result_differences(got[key], want[key], rel, f"{where}/{key}")
        return sorted(found)
    if isinstance(want, (list, tuple)) and type(got) is type(want):
        if len(got) != len(want):
            return [f"{where}: {len(got)} items, recorded {len(want)}"]
        return [line for k, (a, b) in enumerate(zip(got, want))
                for line in result_differences(a, b, rel, f"{where}[{k}]")]
    numbers = all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (got, want))
    if numbers and (isinstance(got, float) or isinstance(want, float)):
        same = math.isclose(got, want, rel_tol=rel, abs_tol=0.0)
    else:
        same = type(got) is type(want) and got == want
    return [] if same else [f"{where or 'value'}: {got!r}, recorded {want!r}"]


def assert_matches_record(got, want, what: str, rel: float = RESULT_REL) -> None:
    """Fail with every difference that result_differences finds, the first ten named."""
    found = result_differences(got, want, rel)
    more = f" and {len(found) - 10} more" if len(found) > 10 else ""
    assert not found, f"{what} (relative tolerance {rel:g}): " + "; ".join(found[:10]) + more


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
