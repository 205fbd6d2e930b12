"""Write the resistor study's recorded cases from one finished run of the study.

    .venv/bin/python tests/cases/study_cases_from_run.py RUN [--kit-root PDK_ROOT]

RUN is the folder the study ran in (`python -m durloom.study.tempco --build build/study ...`),
holding build/study/study.json and build/study/runs/*/. Writes, beside this file:

- study_sweeps_pre_repair.json: what durloom.study.analysis.analyse reads of each of the run's
  72 sweeps (device, width, section, diode card; the return and supply currents over temperature,
  the `.op` values at 27 °C, the noise density, the warnings) and the run's own facts (command,
  commit, date, ngspice, repair file). The repaired card's sweeps come from study.json; the kit
  card's (screen d), which study.json does not hold, from their run folders' op.txt and sweep.txt,
  read with durloom.spice's readers as the study read them. R is not stored: the study takes it as
  0.1 V over the return current, and the loader does the same (checked here against study.json).
- study_decks_pre_repair.json: every run folder's sweep.spice with the machine's paths replaced by
  $PDK_ROOT (the kit) and $BUILD (the run's build folder), stored as a table of distinct lines and,
  per run folder, the indices of its lines.

The cases of the repository were written from a run of commit ddb98ea, before the study was split
into modules (durloom.study.tempco of that commit), so that tests/test_study_split.py holds the
split to the same decks, figures and report text. Uses only durloom.spice's file readers.
"""

from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from durloom import spice

HERE = Path(__file__).resolve().parent
SWEEPS_CASE = HERE / "study_sweeps_pre_repair.json"
DECKS_CASE = HERE / "study_decks_pre_repair.json"
GENERATOR = "tests/cases/study_cases_from_run.py"
V_SWEEP = 0.1          # V: R = V_SWEEP / i_return in the study's sweep


def _folder(device: str, w: float, section: str, card: str) -> str:
    return f"{device}_w{w:g}_{section}" + ("" if card == "repaired" else "_kitcard")


def _from_folder(folder: Path, names: list[str], rows: int, noise: bool) -> dict:
    """The readings of one run folder, read as durloom.study's run_sweep reads them."""
    op = spice.read_values(folder / "op.txt", names)
    data = spice.read_wrdata(folder / "sweep.txt", ("i(vret)", "i(vtop)"), rows=rows)
    out = {"temps": [float(t) for t in data["scale"]],
           "i_return": [float(v) for v in data["i(vret)"]],
           "i_supply": [float(v) for v in -data["i(vtop)"]],
           "op": op, "noise": None}
    if noise:
        out["noise"] = spice.read_values(folder / "noise.txt", ("noise1.onoise_spectrum",))["noise1.onoise_spectrum"]
    return out


def sweeps_case(run: Path) -> dict:
    study = json.loads((run / "build" / "study" / "study.json").read_text())
    runs = run / "build" / "study" / "runs"
    temps = None
    warnings: list[str] = []
    records = []
    kit_records = []
    for row in study["rows"]:
        for section, sw in row["sweeps"].items():
            if sw["card"] != "repaired":
                raise ValueError(f"{row['device']} w{row['w']} {section}: study.json holds a {sw['card']} sweep")
            if temps is None:
                temps = sw["temps"]
            if sw["temps"] != temps:
                raise ValueError(f"{row['device']} w{row['w']} {section}: other temperatures")
            # R is 0.1 V over the return current, exactly as the study computed it
            r = [float(v) for v in V_SWEEP / np.array(sw["i_return"])]
            if r != sw["r"]:
                raise ValueError(f"{row['device']} w{row['w']} {section}: R is not 0.1 V / i_return")
            names = list(sw["op"])
            folder = runs / _folder(row["device"], row["w"], section, "repaired")
            again = _from_folder(folder, names, len(temps), sw["noise"] is not None)
            for key in ("temps", "i_return", "i_supply", "op", "noise"):
                if again[key] != sw[key]:
                    raise ValueError(f"{folder}: {key} differs from study.json")
            for text in sw["warnings"]:
                if text not in warnings:
                    warnings.append(text)
            records.append({"device": row["device"], "w": row["w"], "l": row["l"], "section": section,
                            "card": "repaired", "i_return": sw["i_return"], "i_supply": sw["i_supply"],
                            "op": sw["op"], "noise": sw["noise"],
                            "warnings": [warnings.index(t) for t in sw["warnings"]]})
            kit = _from_folder(runs / _folder(row["device"], row["w"], section, "kit"), names, len(temps), False)
            if kit["temps"] != temps:
                raise ValueError(f"{row['device']} w{row['w']} {section}, kit card: other temperatures")
            kit_records.append({"device": row["device"], "w": row["w"], "l": row["l"], "section": section,
                                "card": "kit", "i_return": kit["i_return"], "i_supply": kit["i_supply"],
                                "op": kit["op"], "noise": None, "warnings": []})
    return {
        "generated_by": f"{GENERATOR} from the run of `{study['command']}` at commit {study['state']}, "
                        f"{study['date']} (durloom.study.tempco before the split into modules); do not edit",
        "about": "What durloom.study.analysis.analyse reads of each sweep of that run. temps: the sweep's "
                 "temperatures (°C), the same for every sweep. Per sweep: i_return (A, the 0 V ammeter; "
                 "R = 0.1 V / i_return), i_supply (A), op (the .op values at 27 °C), noise (A/sqrt(Hz), "
                 "repaired card at tt only), warnings (indices into 'warnings'). The kit card's sweeps "
                 "(screen d) come from their run folders; their warnings, which the analysis does not "
                 "read, are not kept.",
        "run": {key: study[key] for key in ("command", "state", "date", "ngspice", "library", "repair")},
        "temps": temps,
        "warnings": warnings,
        "sweeps": records + kit_records,
    }


def decks_case(run: Path, kit_root: Path) -> dict:
    build = run / "build" / "study"
    replace = [(str(p), name) for p, name in
               sorted({(build.resolve(), "$BUILD"), (build.absolute(), "$BUILD"),
                       (kit_root.resolve(), "$PDK_ROOT"), (kit_root.absolute(), "$PDK_ROOT")},
                      key=lambda item: -len(str(item[0])))]
    lines: list[str] = []
    index: dict[str, int] = {}
    decks = {}
    for deck in sorted((build / "runs").glob("*/sweep.spice")):
        text = deck.read_text()
        for path, name in replace:
            text = text.replace(path, name)
        for line in text.splitlines():
            if line.startswith((".include", ".lib")) and not any(n in line for n in ("$BUILD", "$PDK_ROOT")):
                raise ValueError(f"{deck}: a path left as the machine wrote it: {line}")
        ids = []
        for line in text.split("\n"):
            if line not in index:
                index[line] = len(lines)
                lines.append(line)
            ids.append(index[line])
        decks[deck.parent.name] = ids
    if len(decks) != 72:
        raise ValueError(f"{build / 'runs'}: {len(decks)} decks, not 72")
    study = json.loads((build / "study.json").read_text())
    return {
        "generated_by": f"{GENERATOR} from the run folders of `{study['command']}` at commit {study['state']}, "
                        f"{study['date']} (durloom.study.tempco before the split into modules); do not edit",
        "about": "Each run folder's sweep.spice, the kit's root written $PDK_ROOT and the run's build folder "
                 "$BUILD: the deck is '\\n'.join(lines[i] for i in decks[folder]).",
        "lines": lines,
        "decks": decks,
    }


def dump(case: dict) -> str:
    """JSON with one line per top-level key and one line per item of a top-level list or table,
    so that a regenerated case differs from the old one line by line."""
    out = []
    for key, value in case.items():
        if isinstance(value, list) and value and not all(isinstance(v, (int, float)) for v in value):
            inner = ",\n".join(json.dumps(item, ensure_ascii=False) for item in value)
            out.append(f"{json.dumps(key)}: [\n{inner}\n]")
        elif isinstance(value, dict) and value and key != "run":
            inner = ",\n".join(f"{json.dumps(k, ensure_ascii=False)}: {json.dumps(v, ensure_ascii=False)}"
                                for k, v in value.items())
            out.append(f"{json.dumps(key)}: {{\n{inner}\n}}")
        else:
            out.append(f"{json.dumps(key)}: {json.dumps(value, ensure_ascii=False)}")
    return "{\n" + ",\n".join(out) + "\n}\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the folder the study ran in (holds build/study)")
    parser.add_argument("--kit-root", default=os.environ.get("PDK_ROOT") or "/opt/pdk",
                        help="the kit's root the run used (default $PDK_ROOT or /opt/pdk)")
    args = parser.parse_args(argv)
    run = Path(args.run)
    sweeps, decks = sweeps_case(run), decks_case(run, Path(args.kit_root))
    for path, case in ((SWEEPS_CASE, sweeps), (DECKS_CASE, decks)):
        text = dump(case)
        if json.loads(text) != case:
            raise ValueError(f"{path.name}: the written JSON does not read back as the case")
        path.write_text(text)
    print(f"wrote {SWEEPS_CASE.name} and {DECKS_CASE.name} from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
