"""The project's documents hold no machine path: a report, the README or the design note names
the kit as `$PDK_ROOT/…` and the project's files relative to its root, so that a figure's run can
be found on any machine. Scans every committed file under reports/ and doc/, and the README."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# An absolute path into a machine's folders; `$PDK_ROOT/…` and relative paths do not match.
MACHINE_PATH = re.compile(r"(?<![\w$}.~])/(opt|work|tmp|home|root|usr|var|mnt)/\S*")


def machine_paths(path: Path) -> list[str]:
    """'file:line: path' for each machine path in a text file; a binary file is skipped by suffix."""
    hits = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        hits += [f"{path.name}:{number}: {m.group(0)}" for m in MACHINE_PATH.finditer(line)]
    return hits


def documents() -> list[Path]:
    listed = subprocess.run(["git", "ls-files", "reports", "doc", "README.md"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    return [ROOT / name for name in listed if Path(name).suffix in (".md", ".rst", ".json", ".txt")]


def test_the_documents_name_no_machine_path():
    found = documents()
    assert any(p.name == "resistor_study.md" for p in found) and any(p.name == "design.md" for p in found)
    assert [hit for path in found for hit in machine_paths(path)] == []


def test_a_machine_path_is_found_and_pdk_root_is_not():
    assert machine_paths(CASES / "doc_with_machine_path.md") == [
        "doc_with_machine_path.md:3: /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice`,"]


def test_a_missing_document_fails():
    with pytest.raises(FileNotFoundError):
        machine_paths(CASES / "no_such_report.md")
