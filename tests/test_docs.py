"""Machine paths and plan citations."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# An absolute path into a machine's folders; `$PDK_ROOT/…` and relative paths do not match.
MACHINE_PATH = re.compile(r"(?<![\w$}.~])/(opt|work|tmp|home|root|usr|var|mnt)/\S*")

# The plan is not in the repository, so a citation of it by section or by file name leads nowhere.
# "architecture" alone (the OTA's architecture) is not a citation.
PLAN_CITATION = re.compile(r"\barchitecture\b[^\n]{0,12}?(?:\bsection|§)\s*\d+|\barchitecture\.md\b",
                           re.IGNORECASE)


def matches(path: Path, pattern: re.Pattern, label: str | None = None) -> list[str]:
    """'label:line: match' for each match in a text file; label defaults to the file's name."""
    hits = []
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        hits += [f"{label or path.name}:{number}: {m.group(0)}" for m in pattern.finditer(line)]
    return hits


def machine_paths(path: Path) -> list[str]:
    return matches(path, MACHINE_PATH)


def listed(root: Path, *names: str) -> list[str]:
    """Files of the checkout under the given names: committed or staged, and new ones not ignored."""
    done = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard", "--", *names],
                          cwd=root, capture_output=True, text=True, check=True)
    return sorted({name for name in done.stdout.split("\0") if name and (root / name).exists()})


def documents() -> list[Path]:
    return [ROOT / name for name in listed(ROOT, "reports", "doc", "README.md")
            if Path(name).suffix in (".md", ".rst", ".json", ".txt")]


def plan_citations(root: Path) -> list[str]:
    """Every citation of the plan in the package, the Makefile and the README of a checkout."""
    names = listed(root, "durloom", "Makefile", "README.md")
    for required in ("Makefile", "README.md", "durloom/cells.py"):
        if required not in names:
            raise FileNotFoundError(f"{root}: {required} is not in the checkout")
    return [hit for name in names for hit in matches(root / name, PLAN_CITATION, name)]


# Check the real tree

def test_the_documents_name_no_machine_path():
    found = documents()
    assert any(p.name == "resistor_study.md" for p in found) and any(p.name == "design.md" for p in found)
    assert [hit for path in found for hit in machine_paths(path)] == []


def test_the_package_makefile_and_readme_cite_no_plan():
    assert plan_citations(ROOT) == []


# Find a planted case

def test_a_machine_path_is_found_and_pdk_root_is_not():
    assert machine_paths(CASES / "doc_with_machine_path.md") == [
        "doc_with_machine_path.md:3: /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice`,"]


@pytest.fixture
def copy(tmp_path):
    """The package, the Makefile and the README copied into a fresh git checkout of their own."""
    for name in listed(ROOT, "durloom", "Makefile", "README.md"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(["git", "add", "-A"], cwd=tmp_path, check=True)
    return tmp_path


def plant(root: Path, name: str, line: str) -> int:
    path = root / name
    path.parent.mkdir(parents=True, exist_ok=True)
    text = path.read_text() if path.exists() else ""
    if text and not text.endswith("\n"):
        text += "\n"
    path.write_text(text + line + "\n")
    return len(text.splitlines()) + 1


@pytest.mark.parametrize("name, line, cited", [
    ("durloom/layout/chopper4.py", "# Clocks of one length (architecture, section 3)", "architecture, section 3"),
    ("durloom/study/ota_sizing_pair.py", "# ibias is constant (the architecture, section 2)",
     "architecture, section 2"),
    ("Makefile", "# Budgets of the plan \"durloom — architecture\", section 9", "architecture\", section 9"),
    ("README.md", "The plan (architecture §13) sets the style.", "architecture §13"),
    ("README.md", "See ../shared/architecture.md for the plan.", "architecture.md"),
    ("durloom/study/new_step.py", "# Window criterion (Architecture, Section 2)", "Architecture, Section 2"),
])
def test_a_planted_citation_in_a_copy_is_found(copy, name, line, cited):
    assert plan_citations(copy) == []
    number = plant(copy, name, line)
    assert plan_citations(copy) == [f"{name}:{number}: {cited}"]


@pytest.mark.parametrize("line", [
    "# The usable window's criterion (durloom design note, section 3)",
    "# A current-reuse architecture, section by section",
    "# The OTA's architecture: two stages",
    "# architecture_section_2 = 1",
])
def test_a_design_note_citation_or_the_bare_word_is_not_a_plan_citation(copy, line):
    plant(copy, "durloom/layout/chopper4.py", line)
    assert plan_citations(copy) == []


# Fail on a missing or garbled input

def test_a_missing_document_fails():
    with pytest.raises(FileNotFoundError):
        machine_paths(CASES / "no_such_report.md")


def test_a_checkout_without_its_makefile_fails(copy):
    (copy / "Makefile").unlink()
    subprocess.run(["git", "rm", "-q", "--cached", "Makefile"], cwd=copy, check=True)
    with pytest.raises(FileNotFoundError, match="Makefile"):
        plan_citations(copy)


def test_a_folder_that_is_no_checkout_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        plan_citations(tmp_path)


def test_a_file_that_is_not_text_fails(copy):
    (copy / "durloom" / "garbled.py").write_bytes(b"\xff\xfe\x00architecture, section 2\x80")
    with pytest.raises(UnicodeDecodeError):
        plan_citations(copy)
