"""durloom.netlist: reading xschem netlists, and finding a resistor's units between two nets."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from durloom.netlist import NetlistError, find_resistor, parse_netlist, parse_value, read_netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
RULE = "W and L are plain numbers in µm, as the kit's symbols write them"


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
    r9 = net.subckt("cell_b").device("XR9")
    assert (r9.w, r9.l) == (0.42, 2.1)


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


@pytest.mark.parametrize("text", ["abc", "1O", "{w}", "2.65x", "", "1.2.3", "1e999", "-1e999",
                                  "1e308meg", "nan", "inf"])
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
    ("netlist_symbol_missing.spice", "could not find a symbol: p1 -  iopin  IS MISSING"),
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


# ---- the units rule: W and L plain finite positive numbers in µm; counts plain whole numbers ----

def test_sizes_with_a_suffix_once_read_as_metres_are_now_refused():
    # W=0.42u L=2.1u was read as 0.42 µm and 2.1 µm; the kit's models scale by 1e-6, so ngspice
    # stops on such a size, and the reader now refuses it too.
    with pytest.raises(NetlistError, match=re.escape(f"W=0.42u: {RULE}; 0.42u is not")):
        read_netlist(CASES / "netlist_w_suffix.spice")


@pytest.mark.parametrize("case, phrase", [
    ("netlist_l_suffix.spice", f"L=10u: {RULE}; 10u is not"),
    ("netlist_l_overflow.spice", f"L=1e999 is not a finite number; {RULE}"),
    ("netlist_l_nan.spice", f"L=nan: not a number; {RULE}"),
    ("netlist_l_zero.spice", "L=0 is not positive"),
    ("netlist_m_overflow.spice", "m=1e999 is not a finite number; m, mult and nf are plain whole"),
    ("netlist_mult_nan.spice", "mult=nan: not a number; m, mult and nf are plain whole"),
    ("netlist_m_suffix.spice", "m=1k: m, mult and nf are plain whole numbers, as the kit's symbols "
                               "write them; 1k is not"),
    ("netlist_nf_overflow.spice", "nf=1e999 is not a finite number"),
])
def test_sizes_and_counts_break_the_units_rule_with_the_file_line_and_rule(case, phrase):
    with pytest.raises(NetlistError, match=re.escape(phrase)) as info:
        read_netlist(CASES / case)
    assert f"{case}:" in str(info.value)


@pytest.mark.parametrize("case, rule", [
    ("netlist_l_suffix.spice", f"L=10u: {RULE}; 10u is not"),
    ("netlist_l_overflow.spice", f"L=1e999 is not a finite number; {RULE}"),
    ("netlist_l_1e300.spice", "netlist_l_1e300.spice:4: L = 1e+300 µm is above the 1000 µm that any "
                              "length"),
])
def test_layout_command_line_refuses_the_case_without_a_traceback(tmp_path, case, rule):
    run = subprocess.run(
        [sys.executable, "-m", "durloom.layout.build", "prim_res_array_2x4",
         "--netlist", str(CASES / case), "--build", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"{case}: exit {run.returncode}, {run.stderr.strip()}")
    assert run.returncode == 1, (run.stdout, run.stderr)
    assert rule in run.stderr
    assert "Traceback" not in run.stdout + run.stderr
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == [], "a refused cell wrote a file"


# ---- size limits: a case at each limit read, one just past refused ---------------------------

def _one_device(line: str):
    return parse_netlist(f".subckt cell a b vss\n{line}\n.ends\n", "inline.spice").subckt("cell")


NFET = "XM1 a b vss vss sky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("line, size", [
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=1000", ("l", 1000.0)),
    ("XR1 a b vss sky130_fd_pr__res_iso_pw W=1000 L=30", ("w", 1000.0)),
    (f"{NFET} W=1000 L=0.15 nf=1", ("w", 1000.0)),
    (f"{NFET} W=2000 L=0.15 nf=2", ("w", 2000.0)),
    (f"{NFET} W=1000 L=0.15 nf=1000", ("nf", 1000)),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=10 m=1000 mult=1000", ("m", 1000)),
])
def test_sizes_at_the_limits_are_read(line, size):
    dev = _one_device(line).devices[0]
    assert getattr(dev, size[0]) == size[1]


@pytest.mark.parametrize("line, phrase", [
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=1000.005",
     "inline.spice:2: L = 1000.005 µm is above the 1000 µm that any length"),
    ("XR1 a b vss sky130_fd_pr__res_iso_pw W=1000.01 L=30", "W = 1000.01 µm is above the 1000 µm"),
    (f"{NFET} W=2000 L=0.15 nf=1", "W = 2000 µm per finger is above the 1000 µm"),
    (f"{NFET} W=1000.01 L=0.15", "W = 1000.01 µm is above the 1000 µm"),
    (f"{NFET} W=2000.02 L=0.15 nf=2", "W/nf = 1000.01 µm per finger is above the 1000 µm"),
    (f"{NFET} W=1001 L=0.15 nf=1001", "nf = 1001 is above the 1000 that any count"),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=10 m=1001", "m = 1001 is above the 1000"),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1001", "mult = 1001 is above"),
])
def test_sizes_just_past_the_limits_are_refused(line, phrase):
    with pytest.raises(NetlistError, match=re.escape(phrase)) as info:
        _one_device(line)
    if "nf=" not in line:
        assert "per finger" not in str(info.value)
