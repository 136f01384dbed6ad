"""Sense amplifier load and figure tests."""

import math
import re
from pathlib import Path

import pytest

from sonde import sa_offset
from sonde.latch_noise import SimulationError, filled_deck
from sonde.sa_offset import NetlistError, capacitance_mismatch, net_capacitance, read_figures, spice_number

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parents[1] / "cells"


def case(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15),
    ("4.7e-15", 4.7e-15),
    ("0.4fF", 0.4e-15),
    ("2p", 2e-12),
    ("3m", 3e-3),
    ("3M", 3e-3),
    ("1meg", 1e6),
    ("10", 10.0),
])
def test_spice_number(text, value):
    print(f"reading {text}")
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f1", "1..3e-15", "1.2.3", "--1f"])
def test_spice_number_garbled(text):
    print(f"refusing {text!r}")
    with pytest.raises(ValueError):
        spice_number(text)


def test_extracted_sums():
    print("summing the capacitors on rbl0 and ref0 of sonde_array alone")
    totals = net_capacitance(case("sa_array_extracted.spice"), ("rbl0", "ref0"))
    assert totals["rbl0"] == pytest.approx(2.5e-15, rel=1e-9)
    assert totals["ref0"] == pytest.approx(2.3e-15, rel=1e-9)


def test_extracted_other_column():
    print("the next column's nets are summed on their own")
    totals = net_capacitance(case("sa_array_extracted.spice"), ("ref1", "rbl1"))
    assert totals["rbl1"] == pytest.approx(4e-15, rel=1e-9)
    assert totals["ref1"] == pytest.approx(1e-15, rel=1e-9)


def test_schematic_has_no_capacitor():
    print("the schematic array holds no wire capacitance")
    with pytest.raises(NetlistError, match="no capacitor on rbl0"):
        net_capacitance(case("sa_array_schematic.spice"), ("rbl0", "ref0"))


def test_missing_net():
    print("an array drawn without ref0")
    with pytest.raises(NetlistError, match="no net ref0"):
        net_capacitance(case("sa_array_missing_net.spice"), ("rbl0", "ref0"))


def test_garbled_value():
    print("a capacitor value that is no number")
    with pytest.raises(NetlistError, match="not a number"):
        net_capacitance(case("sa_array_garbled.spice"), ("rbl0", "ref0"))


def test_missing_value():
    print("a capacitor line cut before its value")
    text = ".subckt sonde_array rbl0 ref0 vss\nCw1 rbl0 vss 1f\nCw2 ref0 vss\n.ends sonde_array\n"
    with pytest.raises(NetlistError, match="no value"):
        net_capacitance(text, ("rbl0", "ref0"))


def test_missing_subcircuit_and_end():
    print("a netlist without sonde_array, and one cut before .ends")
    with pytest.raises(NetlistError, match="no subcircuit"):
        net_capacitance(".subckt sonde_bitcell rbl vss\nCw1 rbl vss 1f\n.ends\n", ("rbl0",))
    with pytest.raises(NetlistError, match="no .ends"):
        net_capacitance(".subckt sonde_array rbl0 vss\nCw1 rbl0 vss 1f\n", ("rbl0",))


@pytest.mark.parametrize("rbl, ref", [(19.3e-15, 19.1e-15), (19.1e-15, 19.3e-15)])
def test_mismatch_either_order(rbl, ref):
    print(f"RBL {rbl * 1e15:.1f} fF against REF {ref * 1e15:.1f} fF")
    assert capacitance_mismatch(rbl, ref) == pytest.approx(0.2e-15, rel=1e-6)


@pytest.mark.parametrize("rbl, ref", [(0.0, 19e-15), (-1e-15, 19e-15), (math.nan, 19e-15), (19e-15, math.inf)])
def test_mismatch_refuses_bad_capacitance(rbl, ref):
    print(f"refusing RBL {rbl} F, REF {ref} F")
    with pytest.raises(ValueError):
        capacitance_mismatch(rbl, ref)


def test_read_figures():
    print("figures as ngspice prints them, one missing, one garbled, one not finite")
    log = "offset_mv = -8.2031250000e-01\nkick_rbl_mv = -3.41e+02\n"
    figures = read_figures(log, ("offset_mv", "kick_rbl_mv"), "deck")
    assert figures == {"offset_mv": pytest.approx(-0.8203125), "kick_rbl_mv": pytest.approx(-341.0)}
    with pytest.raises(SimulationError, match="sense_rise_ns was not printed"):
        read_figures(log, ("sense_rise_ns",), "deck")
    with pytest.raises(SimulationError, match="not a number"):
        read_figures("offset_mv = 1.0e-0x3\n", ("offset_mv",), "deck")
    with pytest.raises(SimulationError, match="not finite"):
        read_figures("offset_mv = nan\n", ("offset_mv",), "deck")


@pytest.mark.parametrize("deck", [sa_offset.OFFSET_DECK, sa_offset.CAPACITANCE_DECK])
def test_decks_take_wire_loads(deck):
    print(f"filling {deck.name} with 2.5 fF on RBL and 2.3 fF on REF")
    text = filled_deck(deck, "header.spice", "cells.spice", {"c_rbl_wire": "2.5e-15", "c_ref_wire": "2.3e-15"})
    lines = text.splitlines()
    assert lines[0].startswith("* sonde-ram")
    assert lines[1:3] == ['.include "header.spice"', '.include "cells.spice"']
    assert ".param c_rbl_wire=2.5e-15" in lines
    assert ".param c_ref_wire=2.3e-15" in lines


def test_schematic_fails_before_simulating(tmp_path, monkeypatch, capsys):
    print("the command on the schematic array stops before ngspice")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sa_array_schematic.spice"))
    assert sa_offset.main() == 1
    assert "no capacitor on rbl0" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.log"))


def test_missing_environment(monkeypatch):
    print("the command outside signoff")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sa_offset.main() == 2


def device_lines(path, pattern):
    return [line.split() for line in Path(path).read_text().splitlines() if re.match(pattern, line)]


def test_offset_deck_read_ports_follow_the_cell():
    print("the offset deck's 16 read ports against sonde_bitcell's, sizes and connections")
    cell = {tokens[0]: tokens for tokens in device_lines(CELLS / "sonde_bitcell.sp", r"XRD(QB|WL) ")}
    stack = device_lines(sa_offset.OFFSET_DECK, r"XRDQB\d+ ")
    access = device_lines(sa_offset.OFFSET_DECK, r"XRDWL\d+ ")
    assert len(stack) == len(access) == 16
    for column, (bottom, top) in enumerate(zip(stack, access)):
        assert bottom[5:] == cell["XRDQB"][5:] and top[5:] == cell["XRDWL"][5:]
        node = f"rx{column}"
        assert bottom[1:5] == [node, "vdd" if column % 2 == 0 else "vss", "vss", "vss"]
        assert top[1:5] == ["rbl", "vss", node, "vss"]
    assert cell["XRDQB"][1:5] == ["rx", "qb", "vss", "vss"]
    assert cell["XRDWL"][1:5] == ["rbl", "rwl", "rx", "vss"]
