"""The resistor study, split into modules by job (durloom.study.*), against the study it was cut
from (durloom.study.tempco at commit ddb98ea), without ngspice, in seconds.

Cases, recorded from one run of that commit (`python -m durloom.study.tempco --build build/study
--report rep --jobs 3`) by tests/cases/study_cases_from_run.py, which says so in each:

- tests/cases/study_sweeps_pre_repair.json: the run's 72 sweeps as the analysis reads them. The
  analysis (durloom.study.analysis.analyse) runs again from them with the project's specification
  and the kit's cards.
- tests/cases/study_decks_pre_repair.json: the run's 72 decks, machine paths as $PDK_ROOT and
  $BUILD. sweep_deck must write each one again, for every task of study_tasks.

And two frozen copies, taken from committed files, that stay when the study changes (new repairs,
a budget table) and reports/ is regenerated:

- tests/cases/resistor_study_pre_repair.json: a copy of reports/resistor_study.json as committed
  at ddb98ea. The summary of the analysis must agree with it, apart from command, state and
  date: every float within the relative tolerance RESULT_REL of tests/conftest.py, everything
  else exactly. A fit's last bit moves with the versions of numpy and scipy.

The run read the kit's resistor bodies as the kit writes them, with the diode repair only: its
"repaired" sweeps are what the study now calls the "diode" model text (durloom.study.conditions),
and its decks are the study's "diode" decks. They are fed to the analysis as its simulated sweeps,
so the base design (k = 1) must come out as the run's own proposal; the summary now also
holds the design at the chosen scale and the budget, which the frozen copy lacks. The report's
text was compared the same way, line by line against a frozen copy, at commit 2ef2d89 (the split,
before any new words); the report has changed since, so that comparison is no longer made.

A missing or garbled case fails with the case's name; nothing here skips.
"""

import json
import math
import re
from pathlib import Path

import pytest

from conftest import assert_matches_record, result_differences
from durloom.study.analysis import Study, analyse, read_inputs, summary
from durloom.study.conditions import CARDS, SECTIONS, T_START, T_STEP, T_STOP
from durloom.study.sweeps import OP_NAMES, run_name, study_tasks, sweep_deck, sweep_record, takes_noise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "signoff" / "frontend.limits.toml"
SWEEPS = CASES / "study_sweeps_pre_repair.json"
DECKS = CASES / "study_decks_pre_repair.json"
SUMMARY = CASES / "resistor_study_pre_repair.json"
# The pre-repair study's model texts, and the name each has now.
PRE_REPAIR_CARDS = {"repaired": "diode", "kit": "kit"}
GENERATOR = "tests/cases/study_cases_from_run.py"
# The placeholders of the decks' case for the kit's library and the run's repair file.
LIB = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {section}"
REPAIR = ".include $BUILD/diode_rs_repair.spice"
RUN_LINE = re.compile(r"^Run: `(?P<command>[^`]*)`; commit (?P<state>[^;]*); (?P<date>\d{4}-\d\d-\d\d \d\d:\d\d); ")


class CaseError(ValueError):
    """A recorded case that is missing, garbled or incomplete."""


def read_case(path: Path, keys: tuple[str, ...], writer: str = GENERATOR) -> dict:
    """A JSON case with `keys` at its top, whose generated_by (if asked for) starts with `writer`."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise CaseError(f"{Path(path).name}: cannot read the recorded case: {exc}") from None
    if not isinstance(data, dict):
        raise CaseError(f"{Path(path).name}: not a JSON object")
    missing = [k for k in keys if k not in data]
    if missing:
        raise CaseError(f"{Path(path).name}: no {', '.join(missing)}")
    if "generated_by" in keys and not str(data["generated_by"]).startswith(writer):
        raise CaseError(f"{Path(path).name}: not written by {writer}")
    return data


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where}: {value!r} is not a finite number")
    return float(value)


def load_sweeps(path: Path = SWEEPS) -> tuple[dict, dict]:
    """(results, run): each task of study_tasks to its Sweep, built from the case as run_sweep
    builds it from ngspice's files, and the run's own facts (command, state, date, ngspice, repair)."""
    case = read_case(path, ("generated_by", "run", "temps", "warnings", "sweeps"))
    run = case["run"]
    if not isinstance(run, dict) or not all(isinstance(run.get(k), str) for k in
                                            ("command", "state", "date", "ngspice", "repair")):
        raise CaseError(f"{path.name}: 'run' lacks command, state, date, ngspice or repair")
    temps = [_number(t, f"{path.name}: temps") for t in case["temps"]]
    if len(temps) != int(round((T_STOP - T_START) / T_STEP)) + 1:
        raise CaseError(f"{path.name}: {len(temps)} temperatures, not the study's sweep")
    warnings = case["warnings"]
    results = {}
    for number, rec in enumerate(case["sweeps"]):
        where = f"{path.name}, sweep {number}"
        try:
            task = (rec["device"], rec["w"], rec["l"], rec["section"], rec["card"])
            where = f"{path.name}, {run_name(task)}"
            i_return = [_number(v, f"{where}: i_return") for v in rec["i_return"]]
            i_supply = [_number(v, f"{where}: i_supply") for v in rec["i_supply"]]
            op = {name: _number(rec["op"][name], f"{where}: op {name}") for name in OP_NAMES}
            noise = None if rec["noise"] is None else _number(rec["noise"], f"{where}: noise")
            texts = tuple(warnings[i] for i in rec["warnings"])
        except (KeyError, TypeError, IndexError) as exc:
            raise CaseError(f"{where}: incomplete record ({exc!r})") from None
        if len(i_return) != len(temps) or len(i_supply) != len(temps):
            raise CaseError(f"{where}: {len(i_return)} and {len(i_supply)} currents for {len(temps)} temperatures")
        if min(i_return) <= 0:
            raise CaseError(f"{where}: a return current is not positive")
        if task[4] not in PRE_REPAIR_CARDS:
            raise CaseError(f"{where}: card {task[4]!r} is not one of the pre-repair study's {sorted(PRE_REPAIR_CARDS)}")
        if (noise is not None) != takes_noise(task):
            raise CaseError(f"{where}: noise {'recorded' if noise is not None else 'missing'}, but the study "
                            f"runs `.noise` {'in' if takes_noise(task) else 'not in'} this task")
        if task in results:
            raise CaseError(f"{where}: recorded twice")
        results[task] = sweep_record(*task[:4], temps, i_return, i_supply, op, noise, texts, "", task[4])
    wanted = {t for t in study_tasks() if t[4] in PRE_REPAIR_CARDS}
    if set(results) != wanted:
        missing = sorted(run_name(t) for t in wanted - set(results))
        extra = sorted(run_name(t) for t in set(results) - wanted)
        raise CaseError(f"{path.name}: the sweeps are not the study's tasks (missing {missing}, extra {extra})")
    return results, run


def load_decks(path: Path = DECKS) -> dict[str, str]:
    """{run folder: deck text} from the line table of the decks' case."""
    case = read_case(path, ("generated_by", "lines", "decks"))
    lines, decks = case["lines"], case["decks"]
    if not isinstance(lines, list) or not isinstance(decks, dict) or not decks:
        raise CaseError(f"{path.name}: 'lines' is not a list or 'decks' not a table")
    try:
        return {name: "\n".join(lines[i] for i in ids) for name, ids in decks.items()}
    except (TypeError, IndexError) as exc:
        raise CaseError(f"{path.name}: a deck names a line the table lacks ({exc!r})") from None


_ANALYSED: dict = {}


@pytest.fixture
def recorded(kit_root) -> tuple[Study, dict]:
    """The study analysed again from the recorded sweeps, its paths as the recorded run had them
    (once per session: kit_root is a function's fixture)."""
    if kit_root not in _ANALYSED:
        results, run = load_sweeps()
        inputs = read_inputs(SPEC, kit_root)
        study = analyse(results, inputs, command=run["command"], state=run["state"], date=run["date"],
                        ngspice=run["ngspice"], repair=run["repair"])
        study.json_path = "build/study/study.json"
        _ANALYSED[kit_root] = study, run
    return _ANALYSED[kit_root]


def frozen_summary() -> dict:
    frozen = read_case(SUMMARY, ("generated_by", "command", "state", "date", "figures"), "durloom.study.tempco")
    # The pre-repair summary's units and figures are the base design's now.
    assert set(frozen) == {"generated_by", "command", "state", "date", "ngspice", "positive", "negative",
                           "units", "figures"}, f"{SUMMARY.name}: not the pre-repair summary's keys"
    return frozen


def compared_parts(got: dict, frozen: dict) -> dict:
    """{part: (as analysed, as frozen)} for each part of the summary held to the frozen copy."""
    parts = {key: (got[key], frozen[key]) for key in ("generated_by", "ngspice", "positive", "negative")}
    parts.update({f"base {key}": (got["base"][key], frozen[key]) for key in ("units", "figures")})
    return parts


def test_the_analysis_gives_the_frozen_summary_within_the_tolerance(recorded):
    study, run = recorded
    frozen = frozen_summary()
    got = json.loads(json.dumps(summary(study)))
    assert (got["command"], got["state"], got["date"]) == (run["command"], run["state"], run["date"])
    for part, (mine, theirs) in compared_parts(got, frozen).items():
        assert_matches_record(mine, theirs, f"summary: {part} differs from {SUMMARY.name}")


@pytest.mark.parametrize("path", [("positive", "tc1"), ("negative", "tc1"), ("base", "units", "rn", "r_unit"),
                                  ("base", "figures", "sim", 0, "resolution"), ("base", "figures", "split", 10, "x")])
@pytest.mark.parametrize("factor", [1 + 1e-9, 1 - 1e-9])
def test_one_figure_moved_by_1e_9_fails(recorded, path, factor):
    study, _ = recorded
    frozen = frozen_summary()
    got = json.loads(json.dumps(summary(study)))
    *steps, last = path
    place = got
    for step in steps:
        place = place[step]
    place[last] *= factor

    # Find the moved figure and no other
    found = {part: result_differences(mine, theirs) for part, (mine, theirs) in compared_parts(got, frozen).items()}
    part = " ".join(path[:2]) if path[0] == "base" else path[0]
    inside = path[2:] if path[0] == "base" else path[1:]
    where = "".join(f"[{step}]" if isinstance(step, int) else f"/{step}" for step in inside)
    assert {key: len(lines) for key, lines in found.items() if lines} == {part: 1}
    assert found[part][0].startswith(f"{where}: "), found[part]
    with pytest.raises(AssertionError, match=re.escape(where)):
        assert_matches_record(*compared_parts(got, frozen)[part], f"summary: {part}")


def test_sweep_deck_writes_every_deck_of_the_recorded_run():
    decks = load_decks()
    tasks = [t for t in study_tasks() if t[4] in PRE_REPAIR_CARDS.values()]
    assert len(tasks) == 72 and {t[3] for t in tasks} == set(SECTIONS)
    assert set(CARDS) == {"repaired", "diode", "kit"}
    old_name = {t: run_name(t[:4] + ("repaired" if t[4] == "diode" else "kit",)) for t in tasks}
    assert sorted(old_name.values()) == sorted(decks)
    for task in tasks:
        name, w, l, section, card = task
        deck = sweep_deck(name, w, l, LIB.format(section=section), takes_noise(task),
                          repair=REPAIR if card == "diode" else None, card=card)
        assert deck == decks[old_name[task]], f"{old_name[task]}: the deck differs from {DECKS.name}"


# --- the cases themselves -------------------------------------------------------------------------

def test_a_missing_or_garbled_case_fails_with_its_name(tmp_path):
    with pytest.raises(CaseError, match="no_such.json: cannot read"):
        read_case(tmp_path / "no_such.json", ("generated_by",))
    bad = tmp_path / "study_sweeps_pre_repair.json"
    bad.write_text(SWEEPS.read_text()[:5000])
    with pytest.raises(CaseError, match="study_sweeps_pre_repair.json: cannot read"):
        load_sweeps(bad)
    bad.write_text('{"generated_by": "by hand", "run": {}, "temps": [], "warnings": [], "sweeps": []}')
    with pytest.raises(CaseError, match="not written by tests/cases/study_cases_from_run.py"):
        load_sweeps(bad)


def test_a_sweeps_case_short_of_a_task_or_a_value_fails(tmp_path):
    case = json.loads(SWEEPS.read_text())
    path = tmp_path / SWEEPS.name

    def load(changed: dict) -> None:
        path.write_text(json.dumps(changed))
        load_sweeps(path)

    with pytest.raises(CaseError, match=r"missing \['iso_pw_w5.3_ll_kitcard'\]"):
        load({**case, "sweeps": case["sweeps"][:-1]})
    garbled = json.loads(json.dumps(case))
    garbled["sweeps"][0]["op"]["i_up_ref"] = "1e-5"
    with pytest.raises(CaseError, match="generic_nd_w0.42_tt: op i_up_ref: '1e-5' is not a finite number"):
        load(garbled)
    truncated = json.loads(json.dumps(case))
    truncated["sweeps"][3]["i_return"].pop()
    with pytest.raises(CaseError, match="18 and 19 currents for 19 temperatures"):
        load(truncated)
    noiseless = json.loads(json.dumps(case))
    noiseless["sweeps"][0]["noise"] = None
    with pytest.raises(CaseError, match="noise missing"):
        load(noiseless)


def test_a_decks_case_with_a_missing_line_fails(tmp_path):
    case = json.loads(DECKS.read_text())
    case["lines"] = case["lines"][:10]
    path = tmp_path / DECKS.name
    path.write_text(json.dumps(case))
    with pytest.raises(CaseError, match="names a line the table lacks"):
        load_decks(path)
