"""signoff/pending's own rows: every listed miss names a test case that is kept in and marked with
it, and every marked case is listed (the marker itself refuses an unlisted key at collection)."""

import re
from pathlib import Path

from conftest import pending_keys

TESTS = Path(__file__).resolve().parent
MARKER = re.compile(r"""mark\.miss\(\s*["'](durloom:miss:[\w.-]+)["']""")


def marked_misses(folder: Path = TESTS) -> set[str]:
    return {key for path in folder.glob("test_*.py") for key in MARKER.findall(path.read_text())}


def test_every_listed_miss_has_its_case():
    listed = {key for key in pending_keys() if key.startswith("durloom:miss:")}
    assert "durloom:miss:*" not in listed, "list each miss by its own row"
    assert listed == marked_misses()


def test_marker_scan_reads_both_quotes(tmp_path):
    # Written in pieces so that this file's own source names no miss.
    mark = "@pytest.mark." + "miss("
    (tmp_path / "test_a.py").write_text(f'{mark}"durloom:miss:one")\n' + f"{mark}'durloom:miss:two')\n")
    (tmp_path / "helper.py").write_text(f'{mark}"durloom:miss:three")\n')
    assert marked_misses(tmp_path) == {"durloom:miss:one", "durloom:miss:two"}
