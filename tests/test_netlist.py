"""durloom.netlist: reading xschem netlists, and finding a resistor's units between two nets."""

from pathlib import Path

import pytest

from durloom.netlist import NetlistError, find_resistor, parse_value, read_netlist

CASES = Path(__file__).parent / "cases"


def test_good_netlist_gives_ports_devices_and_sizes():
    net = read_netlist(CASES / "netlist_good.spice")
    a = net.subckt("cell_a")
    assert a.ports == ("p", "n", "vss")
    assert [d.name for d in a.devices] == ["XR1", "XR2", "XR3", "XM1"]
    r1 = a.device("XR1")
    assert (r1.model, r1.nodes, r1.w, r1.l, r1.m) == (
        "sky130_fd_pr__res_xhigh_po_1p41", ("mid", "p", "vss"), None, 10.0, 1)
    # A '+' continuation carries the parameters of XR2.
    assert a.device("XR2").l == 10.0
    r3 = a.device("XR3")
    assert (r3.w, r3.l, r3.m) == (2.65, 26.5, 2)
    m1 = a.device("XM1")
    assert (m1.w, m1.l, m1.nf, m1.m) == (1.0, 0.15, 2, 1)
    # Sizes with a suffix are in metres and come back in µm.
    r9 = net.subckt("cell_b").device("XR9")
    assert r9.w == pytest.approx(0.42) and r9.l == pytest.approx(2.1)


def test_the_project_schematic_netlist_reads():
    sub = read_netlist(CASES / "bridge_provisional.spice").subckt("bridge")
    assert sub.ports == ("vdd", "vss", "sump", "sumn")
    assert len(sub.devices) == 8


@pytest.mark.parametrize("text, value", [
    ("2.65", 2.65), ("2.65u", 2.65e-6), ("10k", 1e4), ("1meg", 1e6), ("1e-6", 1e-6),
    ("-3m", -3e-3), (".5", 0.5),
])
def test_spice_numbers(text, value):
    assert parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1O", "{w}", "2.65x", "", "1.2.3"])
def test_spice_numbers_refused(text):
    with pytest.raises(NetlistError):
        parse_value(text)


@pytest.mark.parametrize("case, phrase", [
    ("netlist_garbled_number.spice", "L=1O"),
    ("netlist_garbled_word.spice", "bare word"),
    ("netlist_unknown_element.spice", "unknown element"),
    ("netlist_mult_mismatch.spice", "mult=2"),
    ("netlist_truncated.spice", "truncated"),
    ("netlist_empty.spice", "no subcircuit"),
])
def test_garbled_or_truncated_netlists_fail_with_the_reason(case, phrase):
    with pytest.raises(NetlistError, match=phrase) as info:
        read_netlist(CASES / case)
    assert case in str(info.value)


def test_a_missing_netlist_fails():
    with pytest.raises(NetlistError, match="not found"):
        read_netlist(CASES / "no_such_netlist.spice")


def test_a_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit nope"):
        read_netlist(CASES / "netlist_good.spice").subckt("nope")


def test_series_chain_and_parallel_group():
    sub = read_netlist(CASES / "bridge_provisional.spice").subckt("bridge")
    rp = find_resistor(sub, "vdd", "sump")
    assert rp.connect == "series"
    assert [d.name for d in rp.units] == ["XRP1A", "XRP1B"]
    assert (rp.model, rp.w, rp.l, rp.body) == ("sky130_fd_pr__res_iso_pw", 2.65, 32.0, "vdd")
    # The same nets in the other order give the same units, walked from the other end.
    assert [d.name for d in find_resistor(sub, "sump", "vdd").units] == ["XRP1B", "XRP1A"]
    rn = find_resistor(sub, "vdd", "sumn")
    assert [d.name for d in rn.units] == ["XRN2A", "XRN2B"]
    assert (rn.w, rn.l, rn.body) == (None, 28.0, "vss")
    good = read_netlist(CASES / "netlist_good.spice").subckt("cell_a")
    # m=2 on one instance is two units in parallel.
    par = find_resistor(good, "p3", "n3")
    assert par.connect == "parallel" and len(par.units) == 2
    assert find_resistor(good, "p", "n").connect == "series"


def test_no_resistor_and_mixed_resistor_fail():
    sub = read_netlist(CASES / "bridge_provisional.spice").subckt("bridge")
    with pytest.raises(NetlistError, match="no resistor between vdd and vss"):
        find_resistor(sub, "vdd", "vss")
    mixed = read_netlist(CASES / "netlist_mixed.spice").subckt("cell_a")
    with pytest.raises(NetlistError, match="mixed"):
        find_resistor(mixed, "p", "n")


def test_units_that_differ_fail():
    sub = read_netlist(CASES / "netlist_unequal_units.spice").subckt("cell_a")
    with pytest.raises(NetlistError, match="differ"):
        find_resistor(sub, "p", "n")
