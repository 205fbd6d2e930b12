"""Recorded results held within RESULT_REL (tests/conftest.py)."""

import math

import pytest

from conftest import RESULT_REL, assert_matches_record, result_differences

RECORD = {"device": "iso_pw", "count": 2, "tc1": 3.524610954395147e-3,
          "figures": [{"corner": "tt_27", "x": 0.714314257360745, "note": ""},
                      {"corner": "ss_125", "x": -2.9, "note": "worst"}]}


def moved(path: tuple, value) -> dict:
    copy = {**RECORD, "figures": [dict(row) for row in RECORD["figures"]]}
    *steps, last = path
    place = copy
    for step in steps:
        place = place[step]
    place[last] = value
    return copy


def test_an_equal_record_passes():
    assert result_differences(RECORD, moved(("count",), 2)) == []
    assert_matches_record(RECORD, dict(RECORD), "record")


@pytest.mark.parametrize("path", [("tc1",), ("figures", 0, "x"), ("figures", 1, "x")])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_float_just_inside_passes_and_just_past_fails_in_both_orders(path, sign):
    value = RECORD[path[0]] if len(path) == 1 else RECORD["figures"][path[1]]["x"]
    inside = moved(path, value * (1 + sign * 0.99 * RESULT_REL))
    past = moved(path, value * (1 + sign * 1.01 * RESULT_REL))
    assert result_differences(inside, RECORD) == [] and result_differences(RECORD, inside) == []
    assert len(result_differences(past, RECORD)) == 1 and len(result_differences(RECORD, past)) == 1


@pytest.mark.parametrize("path, value, says", [
    (("count",), 3, "/count: 3, recorded 2"),
    (("count",), 2.0000001, "/count: 2.0000001, recorded 2"),
    (("device",), "iso_pw ", "/device: 'iso_pw ', recorded 'iso_pw'"),
    (("figures", 1, "note"), None, "/figures[1]/note: None, recorded 'worst'"),
    (("figures", 0, "x"), math.nan, "/figures[0]/x: nan, recorded 0.714314257360745"),
    (("figures", 0, "x"), "0.714314257360745", "/figures[0]/x: '0.714314257360745', recorded 0.714314257360745"),
    (("figures", 0, "x"), True, "/figures[0]/x: True, recorded 0.714314257360745"),
])
def test_anything_but_a_float_nearby_fails_with_its_place(path, value, says):
    assert result_differences(moved(path, value), RECORD) == [says]


def test_a_missing_extra_or_garbled_part_fails():
    short = {key: value for key, value in RECORD.items() if key != "tc1"}
    assert result_differences(short, RECORD) == ["/tc1: missing"]
    assert result_differences({**RECORD, "tc2": 7.3e-6}, RECORD) == ["/tc2: not recorded"]
    assert result_differences({**RECORD, "figures": RECORD["figures"][:1]}, RECORD) == ["/figures: 1 items, recorded 2"]
    assert result_differences({**RECORD, "figures": tuple(RECORD["figures"])}, RECORD) != []
    assert result_differences([RECORD], RECORD) != []


def test_nan_and_a_recorded_zero_are_never_near():
    assert result_differences(math.nan, math.nan) == ["value: nan, recorded nan"]
    assert result_differences(1e-300, 0.0) == ["value: 1e-300, recorded 0.0"]
    assert result_differences(0.0, 0.0) == [] and result_differences(math.inf, math.inf) == []


def test_the_failure_names_the_tolerance_and_the_first_ten_places():
    many = {f"f{k:02d}": 1.0 for k in range(12)}
    says = rf"summary \(relative tolerance {RESULT_REL:g}\): /f00: 2.0, recorded 1.0;"
    with pytest.raises(AssertionError, match=says) as caught:
        assert_matches_record({key: 2.0 for key in many}, many, "summary")
    assert "/f09" in str(caught.value) and "/f10" not in str(caught.value) and "and 2 more" in str(caught.value)
