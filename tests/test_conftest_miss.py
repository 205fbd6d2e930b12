"""The listed-miss marker of tests/conftest.py, in a small pytest session of its own (pytester):
a listed miss whose assertion fails is the expected miss; one that crashes with another exception,
or that passes, fails the run."""

from pathlib import Path

CONFTEST = Path(__file__).resolve().parent / "conftest.py"
# Written in pieces so that this file's own source names no miss (tests/test_pending.py scans it).
MARK = "@pytest.mark." + "miss"
KEY = "durloom:miss:" + "demo"


def test_a_crash_in_a_listed_miss_fails_the_run(pytester):
    (pytester.path / "signoff").mkdir()
    (pytester.path / "signoff" / "pending").write_text(f"{KEY}  a demonstration row\n")
    tests = pytester.mkdir("tests")
    (tests / "conftest.py").write_text(CONFTEST.read_text())
    (tests / "test_demo.py").write_text(
        "import pytest\n\n"
        f'{MARK}("{KEY}")\ndef test_fails_its_assertion():\n    assert 1 == 2\n\n'
        f'{MARK}("{KEY}")\ndef test_crashes():\n    raise KeyError("no such column")\n\n'
        f'{MARK}("{KEY}")\ndef test_passes():\n    assert 1 == 1\n')
    result = pytester.runpytest_subprocess("-p", "no:cacheprovider", "-rfxX", "tests")
    result.assert_outcomes(xfailed=1, failed=2)
    assert result.ret == 1
    result.stdout.fnmatch_lines(["FAILED tests/test_demo.py::test_crashes - KeyError*",
                                 "FAILED tests/test_demo.py::test_passes - *XPASS(strict)*",
                                 "XFAIL tests/test_demo.py::test_fails_its_assertion*"])
