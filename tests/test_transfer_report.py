"""durloom.bench.transfer_report: the bridge and RDAC benches' figures into reports/bridge_rdac.md.
Run folders written here (tests/cases is not needed: each case is a few figures.txt lines)."""

from __future__ import annotations

import json
from pathlib import Path

import pytest

from durloom import spice
from durloom.bench import transfer_report as tr

ROOT = Path(__file__).resolve().parent.parent


def _runs(tmp_path: Path, corners: dict) -> Path:
    for corner, (supply, x) in corners.items():
        for bench, names, values in (
                ("bridge_rdac", tr.TRANSFER, (x, -x, 4.5, 0.61, supply, 320.4, 285.1, 368.2, 1e-6)),
                ("rdac", tr.RDAC, (2945.5, 0.06, 0.03))):
            folder = tmp_path / bench / corner
            folder.mkdir(parents=True)
            (folder / "figures.txt").write_text(
                "\n".join(f"{n} = {v}" for n, v in zip(names, values)) + "\n")
    return tmp_path


def test_the_remainder_at_tt_27_by_hand(tmp_path):
    figs = tr.read_runs(_runs(tmp_path, {"tt_27": (8.563, 0.57), "ff_125": (9.9, 2.9)}), ["tt_27", "ff_125"])
    text = tr.render(figs, 45.0, "cmd", "abc", "2026-12-20 23:00")
    # 45 µA less 8.563 µA
    assert "**8.563 µA**" in text and "**36.44 µA** remain" in text
    # the extremes of X over both sides and corners, in both orders of the corners
    assert "X over the corners: -2.900 … +2.900" in text
    again = tr.render(dict(reversed(list(figs.items()))), 45.0, "cmd", "abc", "2026-12-20 23:00")
    assert "X over the corners: -2.900 … +2.900" in again


def test_a_missing_corner_or_figure_fails(tmp_path):
    runs = _runs(tmp_path, {"tt_27": (8.5, 0.5)})
    with pytest.raises(spice.SpiceError, match="ss_125"):
        tr.read_runs(runs, ["tt_27", "ss_125"])
    (runs / "rdac" / "tt_27" / "figures.txt").write_text("unit_kohm = 2945.5\nron_p_pct = 0.06\n")
    with pytest.raises(spice.SpiceError):
        tr.read_runs(runs, ["tt_27"])
    (runs / "rdac" / "tt_27" / "figures.txt").write_text("unit_kohm = 2945.5\nron_p_pct = nan\nron_n_pct = 0.03\n")
    with pytest.raises(spice.SpiceError):
        tr.read_runs(runs, ["tt_27"])


def test_no_nominal_corner_fails(tmp_path):
    figs = tr.read_runs(_runs(tmp_path, {"ff_125": (9.9, 2.9)}), ["ff_125"])
    with pytest.raises(ValueError, match="tt_27"):
        tr.render(figs, 45.0, "cmd", "abc", "now")


def test_the_command_line_fails_with_one_line(tmp_path, capsys):
    assert tr.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path / "r.md"),
                    "--spec", str(ROOT / "signoff" / "frontend.limits.toml")]) == 1
    assert "transfer_report:" in capsys.readouterr().err and not (tmp_path / "r.md").exists()


def test_the_command_line_writes_the_report_and_its_figures(tmp_path, capsys):
    spec = ROOT / "signoff" / "frontend.limits.toml"
    corners = {c: (8.563 if c == "tt_27" else 9.0, 0.5) for c in
               ("tt_27", "tt_m55", "tt_125", "ss_m55", "ss_27", "ss_125", "ff_m55", "ff_27", "ff_125", "tt_27_1v6")}
    runs = _runs(tmp_path / "runs", corners)
    assert tr.main(["--runs", str(runs), "--out", str(tmp_path / "r.md"), "--spec", str(spec)]) == 0
    data = json.loads((tmp_path / "r.json").read_text())
    assert data["generated_by"].startswith(tr.GENERATOR) and set(data["corners"]) == set(corners)
    assert data["corners"]["tt_27"]["supply_ua"] == pytest.approx(8.563, rel=1e-12)
    assert "**8.563 µA**" in (tmp_path / "r.md").read_text()
