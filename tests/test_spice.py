"""The ngspice runner: a deck against a hand calculation, and every way a run or its output can
fail must raise SpiceError (never a number). Decks here load no kit models, so each takes well
under a second."""

from pathlib import Path

import numpy as np
import pytest

from durloom import spice

CASES = Path(__file__).parent / "cases"

DIVIDER = """* divider: 1 V over 1 kOhm and 3 kOhm
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
op
let vb = v(b)
let ia = -i(v1)
print vb ia > op.txt
dc v1 0 2 1
wrdata dc.txt v(b)
.endc
.end
"""


def test_divider_against_hand(tmp_path):
    run = spice.run_deck(DIVIDER, tmp_path / "div", "divider")
    assert (tmp_path / "div" / ".spiceinit").read_text() == spice.SPICEINIT
    assert "set num_threads=1" in spice.SPICEINIT and "ngbehavior=hsa" in spice.SPICEINIT
    assert run.deck == tmp_path / "div" / "divider.spice" and run.log.is_file()
    values = spice.read_values(tmp_path / "div" / "op.txt", ("vb", "ia"))
    # 3k / (1k + 3k) of 1 V, and 1 V / 4 kOhm
    assert values["vb"] == pytest.approx(0.75, rel=1e-9)
    assert values["ia"] == pytest.approx(0.25e-3, rel=1e-9)
    data = spice.read_wrdata(tmp_path / "div" / "dc.txt", ("v(b)",), rows=3)
    assert np.allclose(data["scale"], [0, 1, 2])
    assert np.allclose(data["v(b)"], [0, 0.75, 1.5])


def test_error_line_raises(tmp_path):
    deck = "* unknown subcircuit\nv1 a 0 1\nx1 a 0 sky130_fd_pr__res_nonesuch\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run_deck(deck, tmp_path / "bad")


def test_missing_vector_with_exit_zero_raises(tmp_path):
    # ngspice exits 0 here; its complaint lands in its output or in the redirected file
    deck = "* missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nonexist) > x.txt\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="not available|not 'name = value'"):
        spice.run_deck(deck, tmp_path / "vec")
        spice.read_values(tmp_path / "vec" / "x.txt", ("v(nonexist)",))


def test_nonzero_exit_raises(tmp_path):
    deck = "* missing library\n.lib /nonexistent/nokit/sky130.lib.spice tt\nv1 a 0 1\n.end\n"
    with pytest.raises(spice.SpiceError, match="exit 1"):
        spice.run_deck(deck, tmp_path / "exit")


def test_missing_executable_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.run_deck(DIVIDER, tmp_path / "exe", ngspice="ngspice-that-is-not-there")


def test_run_name_must_be_plain(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(DIVIDER, tmp_path, "../escape")


def test_wrdata_good_case():
    data = spice.read_wrdata(CASES / "tempco_sweep_good.txt", ("i(vret)", "i(vtop)"), rows=19)
    assert data["scale"][0] == -55 and data["scale"][-1] == 125
    assert np.allclose(data["i(vret)"], -data["i(vtop)"])


@pytest.mark.parametrize("case, message", [
    ("tempco_sweep_garbled.txt", "not a number"),
    ("tempco_sweep_truncated.txt", "truncated"),
    ("no_such_file.txt", "missing"),
])
def test_wrdata_bad_cases_raise(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wrdata(CASES / case, ("i(vret)", "i(vtop)"), rows=19)


def test_wrdata_wrong_header_or_row_count_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="header"):
        spice.read_wrdata(CASES / "tempco_sweep_good.txt", ("i(vret)", "i(vsup)"), rows=19)
    with pytest.raises(spice.SpiceError, match="18 were expected"):
        spice.read_wrdata(CASES / "tempco_sweep_good.txt", ("i(vret)", "i(vtop)"), rows=18)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(spice.SpiceError, match="empty"):
        spice.read_wrdata(empty, ("i(vret)",), rows=1)
    nan = tmp_path / "nan.txt"
    nan.write_text(" temp-sweep i(vret)\n 1.0 nan\n")
    with pytest.raises(spice.SpiceError, match="finite"):
        spice.read_wrdata(nan, ("i(vret)",), rows=1)


def test_values_good_case():
    values = spice.read_values(CASES / "spice_values_good.txt", ("r27_ret", "i_body"))
    assert values == {"r27_ret": pytest.approx(40537.97182707), "i_body": pytest.approx(3.500948649422e-12)}


@pytest.mark.parametrize("case, message", [
    ("spice_values_garbled.txt", "not a number"),
    ("spice_values_truncated.txt", "no value"),
    ("spice_values_not_available.txt", "not 'name = value'"),
    ("no_such_file.txt", "missing"),
])
def test_values_bad_cases_raise(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_values(CASES / case, ("r27_ret", "i_body"))


def test_values_duplicate_or_extra_raise(tmp_path):
    twice = tmp_path / "twice.txt"
    twice.write_text("a = 1\na = 2\n")
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.read_values(twice, ("a",))
    extra = tmp_path / "extra.txt"
    extra.write_text("a = 1\nb = 2\n")
    with pytest.raises(spice.SpiceError, match="unexpected"):
        spice.read_values(extra, ("a",))


def test_pdk_root_unset_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.model_library("tt")


def test_wrong_pdk_root_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="not a folder"):
        spice.model_library("tt", root=tmp_path / "nowhere")
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.model_library("tt", root=tmp_path)


def test_wrong_kit_name_raises(kit_root):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.model_library("tt", root=kit_root, kit="nokit")


def test_sections(kit_root):
    for section in ("tt", "hh", "ll"):
        assert spice.lib_statement(section, root=kit_root).endswith(f"sky130.lib.spice {section}")
    with pytest.raises(spice.SpiceError, match="no section"):
        spice.model_library("zz", root=kit_root)
    with pytest.raises(spice.SpiceError, match="not a section name"):
        spice.model_library("tt; rm", root=kit_root)


