"""The Makefile with a bad kit: it stops with one clear line and leaves nothing for a later run.

Each case copies the Makefile and the schematics into a temp folder and runs make there
(`make netlists` runs xschem only, about 1 s a cell), so the project's own build/ and .venv are
never touched.
"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from test_cells import makefile_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    (tmp_path / "home").mkdir()
    return tmp_path


def make(tree: Path, pdk_root: Path | str, *targets: str) -> subprocess.CompletedProcess:
    env = {**os.environ, "PDK_ROOT": str(pdk_root), "HOME": str(tree / "home")}
    return subprocess.run(["make", "-j", "3", *targets], cwd=tree, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def netlists(tree: Path) -> list[Path]:
    return sorted((tree / "build" / "netlist").glob("*.spice"))


def test_a_kit_path_that_points_nowhere_stops_before_xschem(tree, kit_root):
    done = make(tree, "/nonexistent", "netlists")
    assert done.returncode != 0
    assert "the sky130A kit is not under PDK_ROOT=/nonexistent" in done.stdout + done.stderr
    assert netlists(tree) == []
    # The next run with the right kit builds every netlist from scratch.
    good = make(tree, kit_root, "netlists")
    assert good.returncode == 0, good.stdout + good.stderr
    assert [p.name for p in netlists(tree)] == sorted(f"{cell}.spice" for cell in makefile_cells())


def test_a_kit_without_symbols_is_an_error_and_leaves_no_netlist(tree, kit_root):
    done = make(tree, CASES / "kit_without_symbols", "netlists")
    assert done.returncode != 0
    assert "names a symbol it could not find" in done.stdout + done.stderr
    assert netlists(tree) == [], "a netlist of IS MISSING comments was left for the next run"
    good = make(tree, kit_root, "netlists")
    assert good.returncode == 0, good.stdout + good.stderr
    assert len(netlists(tree)) == len(makefile_cells())
    assert not any("IS MISSING" in p.read_text() for p in netlists(tree))


def test_changing_the_kit_path_remakes_the_netlists(tree, kit_root):
    assert make(tree, kit_root, "netlists").returncode == 0
    first = {p.name: p.stat().st_mtime_ns for p in netlists(tree)}
    again = make(tree, kit_root, "netlists")
    assert "xschem" not in again.stdout, "an unchanged kit remade the netlists"
    link = tree / "kit_link"
    link.symlink_to(kit_root)
    moved = make(tree, link, "netlists")
    assert moved.returncode == 0, moved.stdout + moved.stderr
    assert all(p.stat().st_mtime_ns > first[p.name] for p in netlists(tree))


@pytest.mark.parametrize("target", ["study", "gmid", "setup"])
@pytest.mark.parametrize("jobs", ["1", "3"])
def test_the_kit_is_checked_before_anything_is_installed(tree, jobs, target):
    for name in ("pyproject.toml", "constraints.txt"):
        if (ROOT / name).is_file():
            shutil.copy(ROOT / name, tree / name)
    # Stand in for python3, so that a venv or pip step started too early leaves a mark instead.
    shims = tree / "shims"
    shims.mkdir()
    mark = tree / "venv_or_pip_ran"
    shim = shims / "python3"
    shim.write_text(f'#!/bin/sh\ncase " $* " in *" venv "*|*" pip "*) touch {mark}; exit 1;; esac\n'
                    f'exec {shutil.which("python3")} "$@"\n')
    shim.chmod(0o755)
    env = {**os.environ, "PDK_ROOT": "/nonexistent", "HOME": str(tree / "home"),
           "PATH": f"{shims}:{os.environ['PATH']}"}
    done = subprocess.run(["make", "-j", jobs, target], cwd=tree, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    print(f"make -j {jobs} {target}, PDK_ROOT=/nonexistent: exit {done.returncode}")
    assert done.returncode != 0
    assert "the sky130A kit is not under PDK_ROOT=/nonexistent" in done.stdout + done.stderr
    assert not mark.exists(), "a venv or pip step ran before the kit check"
    assert not (tree / ".venv").exists()
    assert "pip" not in done.stdout + done.stderr
