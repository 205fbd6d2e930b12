"""Pinned Python packages (constraints.txt)."""

import ast
import re
import sys
import tomllib
from importlib import metadata
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PINS = ROOT / "constraints.txt"
PYPROJECT = ROOT / "pyproject.toml"
# The extras that `make` installs; cace is named for the datasheet and is not used yet.
EXTRAS = ("test",)
PIN = re.compile(r"^(?P<name>[A-Za-z0-9][A-Za-z0-9._-]*)==(?P<version>[A-Za-z0-9][A-Za-z0-9.!+_-]*)$")
REQUIREMENT = re.compile(r"^\s*(?P<name>[A-Za-z0-9][A-Za-z0-9._-]*)")


def canonical(name: str) -> str:
    return re.sub(r"[-_.]+", "-", name).lower()


def read_pins(path: Path = PINS) -> dict[str, str]:
    """{package: version} of a constraints file; a line that is not `name==version`, or a package
    pinned twice, is a ValueError."""
    pins = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = PIN.match(text)
        if not match:
            raise ValueError(f"{Path(path).name}:{number}: {line!r} is not name==version")
        name = canonical(match["name"])
        if name in pins:
            raise ValueError(f"{Path(path).name}:{number}: {match['name']} is pinned twice")
        pins[name] = match["version"]
    if not pins:
        raise ValueError(f"{Path(path).name}: no pins")
    return pins


def requirements(path: Path = PYPROJECT, extras: tuple[str, ...] = EXTRAS) -> set[str]:
    """The packages that pyproject.toml asks for: its dependencies and the named extras."""
    project = tomllib.loads(Path(path).read_text())["project"]
    wanted = list(project.get("dependencies", []))
    for extra in extras:
        wanted += project["optional-dependencies"][extra]
    return {canonical(REQUIREMENT.match(text)["name"]) for text in wanted}


def imported_modules(files: list[Path]) -> set[str]:
    """The top-level modules that the files import, less the standard library and modules beside them."""
    found, local = set(), {"durloom"} | {path.stem for path in files}
    for path in files:
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                found |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                found.add(node.module.split(".")[0])
    return {name for name in found if name not in sys.stdlib_module_names and name not in local}


def project_files() -> list[Path]:
    return sorted([*(ROOT / "durloom").rglob("*.py"), *(ROOT / "tests").glob("*.py"),
                   *(ROOT / "tests" / "cases").glob("*.py")])


def test_every_requirement_is_pinned():
    pins = read_pins()
    wanted = requirements()
    assert {"numpy", "scipy", "jinja2", "matplotlib", "klayout", "pytest"} <= wanted
    assert sorted(wanted - set(pins)) == []


def test_every_imported_package_is_a_requirement():
    providers = metadata.packages_distributions()
    modules = imported_modules(project_files())
    assert "numpy" in modules and "klayout" in modules
    unknown = sorted(name for name in modules if name not in providers)
    assert unknown == [], f"no installed package provides {unknown}"
    packages = {canonical(dist) for name in modules for dist in providers[name]}
    assert sorted(packages - requirements()) == []


def test_the_venv_holds_the_pinned_versions():
    installed = {}
    for name in read_pins():
        try:
            installed[name] = metadata.version(name)
        except metadata.PackageNotFoundError:
            installed[name] = None
    assert installed == read_pins(), "the venv was not made by `make` from constraints.txt"


def test_the_makefile_installs_from_the_pins_and_remakes_the_venv_when_they_change():
    text = (ROOT / "Makefile").read_text()
    setup = re.search(r"^\$\(SETUP\):(?P<needs>[^\n|]*)", text, re.M)
    assert setup and "constraints.txt" in setup["needs"].split()
    assert re.search(r"pip install .*-c constraints\.txt", text)
    assert re.search(r"^PYTHON\s*\?=\s*python3$", text, re.M) and "$(PYTHON) -m venv" in text


@pytest.mark.parametrize("text, says", [
    ("numpy==2.4.6\nscipy>=1.17\n", "constraints.txt:2: 'scipy>=1.17' is not name==version"),
    ("numpy==2.4.6\nnumpy==2.5.5\n", "constraints.txt:2: numpy is pinned twice"),
    ("numpy==2.4.6\nNumPy==2.4.6\n", "constraints.txt:2: NumPy is pinned twice"),
    ("numpy==\n", "constraints.txt:1: 'numpy==' is not name==version"),
    ("# nothing\n", "constraints.txt: no pins"),
])
def test_a_garbled_constraints_file_fails(tmp_path, text, says):
    path = tmp_path / "constraints.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=re.escape(says)):
        read_pins(path)


def test_an_unpinned_requirement_or_a_missing_file_is_found(tmp_path):
    project = tmp_path / "pyproject.toml"
    project.write_text('[project]\nname = "x"\ndependencies = ["numpy>=2", "Jinja2"]\n'
                       '[project.optional-dependencies]\ntest = ["pytest", "new_tool"]\n')
    assert requirements(project) - {"numpy", "jinja2", "pytest"} == {"new-tool"}
    with pytest.raises(FileNotFoundError):
        read_pins(tmp_path / "constraints.txt")
