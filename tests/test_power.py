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
