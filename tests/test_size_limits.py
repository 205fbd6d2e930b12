"""Size limits of a front-end cell: the limits read and checked, and the layout command line."""

import re
from pathlib import Path

import pytest

from durloom.cells import GENERATORS
from durloom.layout import limits
from durloom.layout.build import build_cell
from durloom.layout.geometry import Box, Pin
from durloom.layout.limits import (COUNT_MAX, SIDE_MAX, area_max, check_count, check_extent,
                                   check_length)
from durloom.layout.record import Layout, LayoutError
from durloom.study.limits import spec_limit

CASES = Path(__file__).parent / "cases"


class Refused(ValueError):
    pass


def _spec(tmp_path, text: str) -> Path:
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


# ---- the limits -----------------------------------------------------------------------------

def test_the_area_limit_is_the_specifications_drawn_area():
    row = spec_limit(limits.SPEC, "area_drawn", need=("max",))
    assert row["unit"] == "µm²"
    assert area_max() == pytest.approx(row["max"], rel=1e-12)
    assert (SIDE_MAX, COUNT_MAX) == (1000.0, 1000)


@pytest.mark.parametrize("text, phrase", [
    (None, "not found"),
    ("[[spec]\nname = ", "not a TOML file"),
    ('[[spec]]\nname = "area"\nmax = 0.2\nunit = "mm²"\n', "0 [[spec]] rows named 'area_drawn'"),
    ('[[spec]]\nname = "area_drawn"\nmax = 0.2\nunit = "mm²"\n', "is in 'mm²', not µm²"),
    ('[[spec]]\nname = "area_drawn"\nunit = "µm²"\n', "has no max"),
    ('[[spec]]\nname = "area_drawn"\nmax = "big"\nunit = "µm²"\n', "is not a number"),
    ('[[spec]]\nname = "area_drawn"\nmax = 0\nunit = "µm²"\n', "is not positive"),
])
def test_a_missing_or_garbled_area_row_fails(tmp_path, text, phrase):
    path = tmp_path / "none.toml" if text is None else _spec(tmp_path, text)
    with pytest.raises(ValueError, match=re.escape(phrase)):
        area_max(path)
    with pytest.raises(Refused, match=re.escape("the area limit cannot be read")):
        check_extent("cell x", 10.0, 10.0, Refused, spec=path)


def test_lengths_and_counts_at_the_limit_pass_and_just_past_fail():
    check_length("w", SIDE_MAX, Refused)
    with pytest.raises(Refused, match=re.escape("w = 1000.005 µm per finger is above the 1000 µm")):
        check_length("w", 1000.005, Refused, per_finger=True)
    with pytest.raises(Refused, match=re.escape("l = 1e+300 µm is above")) as info:
        check_length("l", 1e300, Refused)
    assert "per finger" not in str(info.value)
    check_count("nf", COUNT_MAX, Refused)
    with pytest.raises(Refused, match=re.escape("nf = 1001 is above the 1000 that any count")):
        check_count("nf", COUNT_MAX + 1, Refused)


def test_an_extent_at_the_limits_passes():
    across = area_max() / SIDE_MAX
    for width, height in ((SIDE_MAX, across), (across, SIDE_MAX), (SIDE_MAX, 0.5)):
        check_extent("cell x", width, height, Refused)
    side = round((area_max() - 1.0) ** 0.5, 3)
    check_extent("cell x", side, side, Refused)


@pytest.mark.parametrize("width, height, phrase", [
    (1000.005, 10.0, "cell x is 1000.005 x 10 µm, above the 1000 µm that any side"),
    (10.0, 1000.005, "cell x is 10 x 1000.005 µm, above the 1000 µm that any side"),
    (float("inf"), 10.0, "not a finite extent"),
    (10.0, float("nan"), "not a finite extent"),
])
def test_an_extent_just_past_a_side_fails(width, height, phrase):
    with pytest.raises(Refused, match=re.escape(phrase)):
        check_extent("cell x", width, height, Refused)


def test_an_extent_just_past_the_area_fails_in_both_orders():
    across = area_max() / SIDE_MAX + 0.005
    area = f"{SIDE_MAX * across:.10g}"
    for width, height in ((SIDE_MAX, across), (across, SIDE_MAX)):
        with pytest.raises(Refused, match=re.escape(f"= {area} µm², above the {area_max():.10g} µm² "
                                                     "that the whole front end may cover")):
            check_extent("cell x", width, height, Refused)


# ---- the layout command line ------------------------------------------------------------------

def _stub(width: float, height: float):
    def generate(cell, sub):
        pins = tuple(Pin(p, "metal1", Box(0.0, 0.0, 1.0, 1.0)) for p in sub.ports)
        return Layout(cell=cell, tcl="", cells=(cell,), bbox=Box(0.0, 0.0, width, height), pins=pins)
    return generate


def test_the_command_line_refuses_a_layout_past_the_limits_and_writes_nothing(tmp_path, monkeypatch):
    across = area_max() / SIDE_MAX + 0.005
    for size, phrase in (((1000.005, 10.0), "above the 1000 µm that any side"),
                         ((SIDE_MAX, across), f"above the {area_max():.10g} µm²")):
        monkeypatch.setitem(GENERATORS, "cell_a", _stub(*size))
        with pytest.raises(LayoutError, match=re.escape("cell_a: the layout is ")) as info:
            build_cell("cell_a", CASES / "netlist_good.spice", tmp_path)
        print(f"{size}: {info.value}")
        assert phrase in str(info.value)
        assert list(tmp_path.rglob("*")) == []
