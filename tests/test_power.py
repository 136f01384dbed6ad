"""Active power measurement tests."""

import numpy as np
import pytest

from sonde import power
from sonde.sequence import CYCLE_NS, OUTPUTS, WORDLINES, edge_ns

VDD = 1.2


def write_run(path, corrupt_read=None, i_vdd=-100e-6, i_vref=-2e-6):
    """A power run in wrdata form: every read right unless corrupt_read names one to spoil."""
    cycles = power.power_sequence()
    time = np.linspace(0, edge_ns(len(cycles)) * 1e-9, 20001)
    waves = {name: np.zeros_like(time) for name in OUTPUTS + WORDLINES}
    for index, cycle in enumerate(cycles):
        on = (time > (edge_ns(index) + 1.0) * 1e-9) & (time < (edge_ns(index) + CYCLE_NS / 2) * 1e-9)
        if cycle.operation == "write":
            waves[f"wwl{cycle.address}"][on] = VDD
        if cycle.operation == "read":
            waves[f"rwl{cycle.address}"][on] = VDD
            word = cycle.data ^ (1 if index == corrupt_read else 0)
            after = time > (edge_ns(index) + 2.0) * 1e-9
            for bit in range(16):
                waves[f"q{bit}"][after] = VDD if word >> bit & 1 else 0.0
    waves["i_vdd"] = np.full_like(time, i_vdd)
    waves["i_vref"] = np.full_like(time, i_vref)
    names = OUTPUTS + WORDLINES + power.SUPPLIES
    np.savetxt(path / power.WAVE_FILE, np.column_stack([column for name in names for column in (time, waves[name])]))


def run(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return power.main()


def test_average_over_uneven_steps():
    print("a step from 0 to 2 halfway through 0..10 ns, sampled unevenly: mean 1 over the window")
    time = np.array([0, 1, 4.999, 5.001, 9, 10]) * 1e-9
    wave = np.array([0, 0, 0, 2, 2, 2])
    assert power.average(time, wave, 0, 10) == pytest.approx(1.0, rel=1e-3)
    assert power.average(time, wave, 5.5, 10) == pytest.approx(2.0)


def test_average_outside_run_fails():
    print("a window past the end of the run raises")
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        power.average(time, np.ones_like(time), 2, 12)


def test_power_counts_both_sources(tmp_path, monkeypatch, capsys):
    print("100 uA from VDD at 1.2 V and 2 uA from VREF at 1.08 V give 122.16 uW")
    write_run(tmp_path)
    assert run(monkeypatch, tmp_path) == 0
    out = capsys.readouterr().out
    assert "p_active_uw = 122.1600" in out


def test_wrong_read_gives_no_power(tmp_path, monkeypatch, capsys):
    print("one read bit wrong: no power figure and a failing exit")
    write_run(tmp_path, corrupt_read=4)
    assert run(monkeypatch, tmp_path) == 1
    assert "p_active_uw" not in capsys.readouterr().out


def test_missing_run_fails(tmp_path, monkeypatch):
    print("no power.dat: the measurement raises")
    with pytest.raises(FileNotFoundError):
        run(monkeypatch, tmp_path)


def test_garbled_run_fails(tmp_path, monkeypatch):
    print("a power.dat with too few columns raises")
    np.savetxt(tmp_path / power.WAVE_FILE, np.ones((10, 4)))
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path)


MACRO_WITH_VDDP = """* macro with a gated periphery
.subckt sonde_ram clk q0 vref vdd vss
XCONTROL clk vddp_en a
+ b vdd vddp vss sonde_control
XSA0 rbl0 ref0 sae q0 vddp vdd vss sonde_sense_amp
XSA1 rbl1 ref1 sae q1 vddp vdd vss sonde_sense_amp
XARRAY rbl0 vdd vdda vss sonde_array
XPOWER vdd vdda sleep_r vss sonde_power_switch
XHEADER vdd vddp sleep_r vss sonde_periphery_switch
XCSAE sae vss cparasitic c=5.81f
.ends sonde_ram
"""


def test_breakdown_rewrites_every_supply_pin(tmp_path):
    print("a macro with VDD, VDDP and VDDA: every supply pin of every instance gets its block's branch")
    macro = tmp_path / "sonde_ram.sp"
    macro.write_text(MACRO_WITH_VDDP)
    lines, branches = power.breakdown_macro(macro)
    assert branches == [("control", "vdd"), ("control", "vddp"), ("sa", "vddp"), ("sa", "vdd"), ("array", "vdd"),
                        ("array", "vdda"), ("power", "vdd"), ("power", "vdda"), ("header", "vdd"),
                        ("header", "vddp")]
    text = "\n".join(lines)
    assert "XCONTROL clk vddp_en a b vdd_control vddp_control vss sonde_control" in text
    assert "XSA1 rbl1 ref1 sae q1 vddp_sa vdd_sa vss sonde_sense_amp" in text
    assert "XHEADER vdd_header vddp_header sleep_r vss sonde_periphery_switch" in text
    assert "VBRANCH_VDDP_HEADER vddp vddp_header 0" in text
    assert "XCSAE sae vss cparasitic c=5.81f" in text
    assert lines[0].startswith(".subckt sonde_ram") and lines[-1] == ".ends sonde_ram"


def test_breakdown_deck_keeps_the_power_deck(tmp_path):
    print("the breakdown deck is the power deck with the macro inline and every branch saved")
    deck = power.breakdown_deck()
    plain = power.POWER_DECK.read_text()
    _, branches = power.breakdown_macro()
    assert ".include ../cells/sonde_ram.sp" not in deck
    assert ".include ../cells/sonde_array.sp" in deck
    for line in plain.splitlines():
        if line.startswith(("X", "V", ".option", ".tran", ".include power", ".include initial")):
            assert line in deck
    for block, net in branches:
        assert deck.count(f"i(v.xram.vbranch_{net}_{block})") == 2
    assert "wrdata power_breakdown.dat" in deck


def write_breakdown_run(path, currents):
    cycles = power.power_sequence()
    time = np.linspace(0, edge_ns(len(cycles)) * 1e-9, 20001)
    write_run(path)
    table = np.loadtxt(path / power.WAVE_FILE)
    _, branches = power.breakdown_macro()
    columns = [table]
    for name in power.branch_names(branches):
        columns += [time[:, None], np.full((len(time), 1), currents.get(name, 0.0))]
    np.savetxt(path / power.BREAKDOWN_FILE, np.hstack(columns))


def test_breakdown_sums_to_the_pins(tmp_path, monkeypatch, capsys):
    print("60 uA into the control block on VDDP through its header and 40 uA into the array's VDDA, "
          "delivered by the switch: the blocks add up to the 100 uA at the pin")
    currents = {"i_vddp_control": 60e-6, "i_vdd_header": 60e-6, "i_vddp_header": -60e-6,
                "i_vdd_power": 40e-6, "i_vdda_power": -40e-6, "i_vdda_array": 40e-6}
    write_breakdown_run(tmp_path, currents)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert power.breakdown() == 0
    out = capsys.readouterr().out
    assert "e_control_fj = 1440.00" in out
    assert "e_array_fj = 960.00" in out
    assert "e_power_fj = 0.00" in out
    assert "e_header_fj = 0.00" in out
    assert "p_active_uw = 122.1600" in out


def test_breakdown_short_of_the_pins_fails(tmp_path, monkeypatch, capsys):
    print("branches that miss 10 uA of the pin current: a failing exit")
    write_breakdown_run(tmp_path, {"i_vdd_control": 90e-6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert power.breakdown() == 1
