"""The repaired command bench (durloom.bench.repaired) and the rule that every bench on a
repaired device runs through it (durloom.bench.repair_rule).

The ngspice cases run the sign-off's own `bridge` bench once at tt_27 (`signoff sim`, about 3 s)
and reuse its header, so that the deck here sees the models the sign-off gives; then the same
deck runs with the kit's diode card as is, which must miss Kirchhoff's current law by more than
1 µA (durloom design note, section 4).
"""

from pathlib import Path

import pytest

from durloom import spice
from durloom.bench import repair_rule, repaired

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "tb_bridge.spice"
CONFIG = ROOT / "signoff" / "frontend.toml"


# --- the deck's shape ------------------------------------------------------------------------------

def test_the_bridge_deck_includes_the_repair_first_and_prints_four_figures():
    deck = DECK.read_text()
    repaired.check_includes(deck)
    assert repaired.figure_names(deck) == ("supply_ua", "isump_ua", "isumn_ua", "kcl_residual_na")


@pytest.mark.parametrize("includes, phrase", [
    (["header.spice", "diode_rs_repair.spice", "cells.spice"], "in that order"),   # repair after models
    (["header.spice", "cells.spice"], "in that order"),                            # no repair
    (["diode_rs_repair.spice", "header.spice", "cells.spice", "cells.spice"], "in that order"),
])
def test_includes_out_of_order_or_missing_are_refused(includes, phrase):
    deck = "* t\n" + "".join(f".include {name}\n" for name in includes) + ".end\n"
    with pytest.raises(repaired.BenchError, match=phrase):
        repaired.check_includes(deck)


def test_a_deck_that_loads_models_itself_is_refused():
    deck = "* t\n.include diode_rs_repair.spice\n.include header.spice\n.include cells.spice\n.lib x tt\n"
    with pytest.raises(repaired.BenchError, match="loads models itself"):
        repaired.check_includes(deck)


@pytest.mark.parametrize("body, phrase", [
    ("op\n", "0 lines"),
    ("print a > figures.txt\nprint b > figures.txt\n", "2 lines"),
    ("print a b A > figures.txt\n", "twice"),
])
def test_the_figures_line_is_one_line_of_distinct_names(body, phrase):
    with pytest.raises(repaired.BenchError, match=phrase):
        repaired.figure_names(f"* t\n.control\n{body}.endc\n")


def test_missing_inputs_fail_before_any_run(tmp_path):
    header, cells = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("* h\n")
    cells.write_text("* c\n")
    with pytest.raises(repaired.BenchError, match="header .* is missing"):
        repaired.run_bench(DECK, tmp_path, tmp_path / "none.spice", cells)
    with pytest.raises(repaired.BenchError, match="cells .* is missing"):
        repaired.run_bench(DECK, tmp_path, header, tmp_path / "none.spice")
    with pytest.raises(repaired.BenchError, match="deck .* is missing"):
        repaired.run_bench(tmp_path / "none.spice", tmp_path, header, cells)
    with pytest.raises(repaired.BenchError, match="run folder"):
        repaired.run_bench(DECK, tmp_path / "nowhere", header, cells)
    with pytest.raises(repaired.BenchError, match="card"):
        repaired.run_bench(DECK, tmp_path, header, cells, card="nokit")


def test_outside_the_sign_off_the_command_line_fails_plainly(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert repaired.main([str(DECK)]) == 1
    err = capsys.readouterr()
    assert "$SIGNOFF_DIR is not set" in err.err and err.out == ""


def test_expand_header_puts_the_models_where_the_include_stood():
    deck = "* t\n.include diode_rs_repair.spice\n.include header.spice\n.include cells.spice\n"
    text = repaired.expand_header(deck, ".include /k/libs.tech/combined/models.spice\n.temp 27\n")
    lines = text.splitlines()
    assert lines.index(".include diode_rs_repair.spice") < lines.index(".include /k/libs.tech/combined/models.spice")


# --- the sign-off's bench, with the repair and with the kit's card -----------------------------------

@pytest.fixture(scope="module")
def bridge_runs(bridge_sim_tt27, tmp_path_factory):
    """The sign-off's bridge bench at tt_27, then the same deck on its header: repaired and kit card."""
    header, cells = bridge_sim_tt27 / "header.spice", bridge_sim_tt27 / "cells.spice"
    runs = {"signoff": spice.read_values(bridge_sim_tt27 / "figures.txt", repaired.figure_names(DECK.read_text()))}
    for card in repaired.CARDS:
        folder = tmp_path_factory.mktemp(card)
        runs[card] = repaired.run_bench(DECK, folder, header, cells, card=card).figures
    return runs


def test_the_repaired_bench_keeps_kcl_and_the_kit_card_breaks_it(bridge_runs):
    rep, kit = bridge_runs["repaired"], bridge_runs["kit"]
    assert abs(rep["kcl_residual_na"]) < 1.0
    assert abs(kit["kcl_residual_na"]) > 1000.0, "the kit's card keeps KCL within 1 µA: the repair may go"
    # The failing case (tt, 27 °C, 1.8 V): 19.08 µA repaired against 3.24 µA on the kit's card.
    assert rep["supply_ua"] == pytest.approx(19.08, abs=0.05)
    assert kit["supply_ua"] == pytest.approx(3.24, abs=0.05)


def test_the_sign_off_read_what_the_runner_reads(bridge_runs):
    for name, value in bridge_runs["signoff"].items():
        assert bridge_runs["repaired"][name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


# --- the rule: no plain deck on a repaired device -----------------------------------------------------

def test_the_projects_configuration_keeps_the_rule():
    assert repair_rule.repair_faults(CONFIG, ROOT) == []
    cells = repair_rule.cells_with_repaired_devices(CONFIG, ROOT)
    assert cells["bridge"] == ["sky130_fd_pr__res_iso_pw", "sky130_fd_pr__res_xhigh_po_1p41"]


def test_a_plain_deck_on_the_bridge_is_refused_and_one_on_plain_resistors_is_not():
    faults = repair_rule.repair_faults(CASES / "rule_plain_deck.toml", ROOT)
    assert len(faults) == 1
    assert faults[0].startswith("bench idd is a plain deck, but bridge holds sky130_fd_pr__res_iso_pw")


def test_a_command_bench_that_skips_the_runner_is_refused():
    faults = repair_rule.repair_faults(CASES / "rule_command_without_runner.toml", ROOT)
    assert len(faults) == 1 and "does not run durloom.bench.repaired" in faults[0]


def test_the_runner_and_a_plain_deck_on_plain_resistors_pass():
    assert repair_rule.repair_faults(CASES / "rule_good.toml", ROOT) == []


@pytest.mark.parametrize("case, phrase", [
    ("rule_garbled.toml", "cannot read the sign-off configuration"),
    ("rule_missing_schematic.toml", "cell nosuchcell: netlist not found"),
    ("no_such_file.toml", "cannot read the sign-off configuration"),
])
def test_a_garbled_or_missing_input_fails_the_rule(case, phrase):
    with pytest.raises(repair_rule.RuleError, match=phrase):
        repair_rule.repair_faults(CASES / case, ROOT)


def test_the_rules_command_line_exits_1_on_a_fault(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert repair_rule.main([str(CASES / "rule_plain_deck.toml")]) == 1
    assert "plain deck" in capsys.readouterr().out
