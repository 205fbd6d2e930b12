"""The repaired command bench (durloom.bench.repaired) and the rule that every bench on a
repaired device runs through it (durloom.bench.repair_rule).

The ngspice cases run the sign-off's own `bridge` bench once at tt_27 (`signoff sim`, about 3 s)
and reuse its header, so that the deck here sees the models the sign-off gives; then the same
deck runs with the kit's cards as is, which must miss Kirchhoff's current law by more than 1 µA
(durloom design note, section 4). With the repairs the runner leaves the header's kit resistor
models out: model_repairs.spice replaces them (durloom.models.bodies).
"""

from pathlib import Path

import pytest

from conftest import assert_matches_record
from durloom import models, spice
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
    (["header.spice", "model_repairs.spice", "cells.spice"], "in that order"),     # repair after models
    (["header.spice", "cells.spice"], "in that order"),                            # no repair
    (["model_repairs.spice", "header.spice", "cells.spice", "cells.spice"], "in that order"),
    (["diode_rs_repair.spice", "header.spice", "cells.spice"], "in that order"),   # the diode repair alone
])
def test_includes_out_of_order_or_missing_are_refused(includes, phrase):
    deck = "* t\n" + "".join(f".include {name}\n" for name in includes) + ".end\n"
    with pytest.raises(repaired.BenchError, match=phrase):
        repaired.check_includes(deck)


def test_a_deck_that_loads_models_itself_is_refused():
    deck = "* t\n.include model_repairs.spice\n.include header.spice\n.include cells.spice\n.lib x tt\n"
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
    deck = "* t\n.include model_repairs.spice\n.include header.spice\n.include cells.spice\n"
    text = repaired.expand_header(deck, ".include /k/libs.tech/combined/models.spice\n.temp 27\n")
    lines = text.splitlines()
    assert lines.index(".include model_repairs.spice") < lines.index(".include /k/libs.tech/combined/models.spice")
    assert ".include header.spice" not in lines and ".temp 27" in lines


def test_a_header_without_one_kit_resistor_line_is_refused_before_any_run(tmp_path):
    # The repairs replace the header's one line that includes the kit's models_resistors.spice.
    cells = tmp_path / "c.spice"
    cells.write_text("* c\n")
    for name, text in (("none", ".include /k/libs.tech/combined/continuous/models_diodes.spice\n"),
                       ("two", ".include /k/libs.tech/combined/continuous/models_resistors.spice\n" * 2)):
        header = tmp_path / f"{name}.spice"
        header.write_text(text)
        folder = tmp_path / name
        folder.mkdir()
        with pytest.raises(models.ModelRepairError, match="not one"):
            repaired.run_bench(DECK, folder, header, cells)
        assert not (folder / f"{DECK.stem}.log").exists()


# --- the sign-off's bench, with the repair and with the kit's card -----------------------------------

K1_CELLS = ROOT / "tests" / "cases" / "bridge_k1_schematic.spice"


@pytest.fixture(scope="module")
def bridge_runs(bridge_sim_tt27, tmp_path_factory):
    """The sign-off's bridge bench at tt_27, then the same deck on its header: with the repairs on
    the sign-off's extracted bridge; and, on the bridge as first drawn (k = 1, its schematic's
    netlist, tests/cases/bridge_k1_schematic.spice), with the repairs and with the kit's card."""
    header, cells = bridge_sim_tt27 / "header.spice", bridge_sim_tt27 / "cells.spice"
    runs = {"signoff": spice.read_values(bridge_sim_tt27 / "figures.txt", repaired.figure_names(DECK.read_text()))}
    for card in repaired.CARDS:
        folder = tmp_path_factory.mktemp(card)
        if card == "repaired":
            run = repaired.run_bench(DECK, folder, header, cells, card=card)
            runs[card] = run.figures
            runs[f"{card}_deck"] = (folder / f"{DECK.stem}.spice").read_text()
        else:
            # The kit's card as is does not reach an operating point on the bridge as drawn now
            # (8 iso_pw units per resistor, each with two of the broken diodes).
            with pytest.raises(spice.SpiceError, match="operating point"):
                repaired.run_bench(DECK, folder, header, cells, card=card)
            runs[f"{card}_deck"] = (folder / f"{DECK.stem}.spice").read_text()
        k1 = tmp_path_factory.mktemp(f"{card}_k1")
        runs[f"{card}_k1"] = repaired.run_bench(DECK, k1, header, K1_CELLS, card=card).figures
    runs["header"] = header.read_text()
    return runs


def test_the_repaired_bench_keeps_kcl_and_the_kit_card_breaks_it(bridge_runs):
    rep, rep1, kit1 = bridge_runs["repaired"], bridge_runs["repaired_k1"], bridge_runs["kit_k1"]
    assert abs(rep["kcl_residual_na"]) < 1.0 and abs(rep1["kcl_residual_na"]) < 1.0
    assert_matches_record(rep, bridge_runs["signoff"], "the runner's figures differ from the sign-off's")
    assert abs(kit1["kcl_residual_na"]) > 1000.0, "the kit's card keeps KCL within 1 µA: the repair may go"
    # The bridge as first drawn (tt, 27 °C, 1.8 V): 19.13 µA repaired. With the diode repair alone
    # it read 19.08 µA: the body repair puts xhigh_po at the card's R at 27 °C, 0.49 % below the
    # kit's flat R (the card's at 25 °C), and iso_pw keeps its R. On the kit's cards its schematic
    # netlist reads 18.50 µA, +3.75 µA at sump and a 5.59 µA residual; its extracted netlist read
    # 3.24 µA with a 20.2 µA residual (durloom design note, section 4): a conductance near 1e11 S
    # leaves a solution that depends on the netlist, wrong in both.
    assert rep1["supply_ua"] == pytest.approx(19.13, abs=0.02)
    assert rep1["isump_ua"] == pytest.approx(-1.18, abs=0.02)
    assert rep1["isumn_ua"] == pytest.approx(1.42, abs=0.02)
    assert kit1["supply_ua"] == pytest.approx(18.50, abs=0.05)
    assert kit1["isump_ua"] == pytest.approx(3.75, abs=0.05)
    assert kit1["kcl_residual_na"] == pytest.approx(5590, rel=0.01)


def test_the_repaired_run_read_the_repairs_and_not_the_kits_resistor_file(bridge_runs):
    # What ngspice read (the deck the runner left in its folder): the deck with the header's lines
    # in place of its include; with the repairs, the header's one kit resistor line a comment.
    header = bridge_runs["header"].splitlines()
    resistor = models.kit_resistor_lines("\n".join(header))
    assert len(resistor) == 1
    deck = DECK.read_text()
    for card in repaired.CARDS:
        ran = bridge_runs[f"{card}_deck"].splitlines()
        shown = header if card == "kit" else models.leave_out_kit_resistors(bridge_runs["header"]).splitlines()
        assert ran == repaired.expand_header(deck, "\n".join(shown)).splitlines(), card
        assert ran.index(".include model_repairs.spice") < min(
            i for i, line in enumerate(ran) if models.KIT_MODEL_LINE.match(line))
    repaired_lines = bridge_runs["repaired_deck"].splitlines()
    assert models.kit_resistor_lines("\n".join(repaired_lines)) == []
    left_out = [line for line in repaired_lines if line.startswith("* durloom.models:")]
    assert left_out == [models.leave_out_kit_resistors(header[resistor[0]])]
    assert len(models.kit_resistor_lines(bridge_runs["kit_deck"])) == 1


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
