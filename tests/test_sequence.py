"""Whole-macro sequence and waveform checks."""

import numpy as np
import pytest

from sonde.sequence import (CYCLE_NS, Cycle, bits_ok, crossing_ns, edge_ns, load_waves, stimulus,
                            wordline_faults)

VDD = 1.2


def timeline(cycles, points_per_cycle=200):
    return np.linspace(0, edge_ns(len(cycles)) * 1e-9, points_per_cycle * (len(cycles) + 1))


def wordline_waves(time, cycles, select):
    """Ideal wordlines: select(cycle) gives the rows that rise in that cycle, as (kind, row)."""
    waves = {f"{kind}{row}": np.zeros_like(time) for kind in ("rwl", "wwl") for row in range(16)}
    for index, cycle in enumerate(cycles):
        start, stop = (edge_ns(index) + 1.0) * 1e-9, (edge_ns(index) + CYCLE_NS / 2) * 1e-9
        for kind, row in select(cycle):
            waves[f"{kind}{row}"][(time > start) & (time < stop)] = VDD
    return waves


def addressed(cycle):
    if cycle.operation == "read":
        return [("rwl", cycle.address)]
    if cycle.operation == "write":
        return [("wwl", cycle.address)]
    return []


def test_stimulus_edges():
    print("two-cycle stimulus: clock edges at 10 and 30 ns, EN set up 2 ns after the first edge")
    text = stimulus([Cycle("idle"), Cycle("read", 3)], "test")
    clock = next(line for line in text.splitlines() if line.startswith("VCLK"))
    assert "1e-08 0 1.01e-08 {vdd}" in clock and "3e-08 0 3.01e-08 {vdd}" in clock
    enable = next(line for line in text.splitlines() if line.startswith("VEN "))
    assert enable == "VEN en_source 0 PWL(0 0 1.2e-08 0 1.21e-08 {vdd})"
    address = next(line for line in text.splitlines() if line.startswith("VA1 "))
    assert "1.21e-08 {vdd}" in address


def test_stimulus_keeps_edges_apart_after_long_settling():
    print("edges 2 ms into a run stay 2 ns apart from the input changes")
    text = stimulus([Cycle("idle", sleep=True), Cycle("read", 1)], "test", first=2.0e6)
    enable = next(line for line in text.splitlines() if line.startswith("VEN "))
    assert "0.002000002 0 0.0020000021 {vdd}" in enable


def test_wordlines_clean():
    print("ideal wordlines give no fault")
    cycles = [Cycle("idle"), Cycle("write", 1, 0x1234), Cycle("read", 1, 0x1234), Cycle("idle")]
    time = timeline(cycles)
    faults, largest = wordline_faults(time, wordline_waves(time, cycles, addressed), cycles, VDD)
    assert faults == []
    assert largest == 0.0


def test_wordline_alias_caught():
    print("A[1] wired to A[2]: address 2 raises row 4 as well as row 2")
    cycles = [Cycle("write", 2, 0xFFFF), Cycle("read", 2, 0xFFFF)]
    time = timeline(cycles)

    def aliased(cycle):
        rows = addressed(cycle)
        return rows + [(kind, 4) for kind, _ in rows]

    faults, largest = wordline_faults(time, wordline_waves(time, cycles, aliased), cycles, VDD)
    assert len(faults) == 2
    assert "wwl4" in faults[0] and "rwl4" in faults[1]
    assert largest == pytest.approx(VDD)


def test_missing_wordline_caught():
    print("a read that raises no wordline is a fault")
    cycles = [Cycle("read", 7, 0)]
    time = timeline(cycles)
    faults, _ = wordline_faults(time, wordline_waves(time, cycles, lambda cycle: []), cycles, VDD)
    assert faults and "rwl7" in faults[0]


@pytest.mark.parametrize("levels", [(0.05, 0.10), (0.10, 0.05)])
def test_largest_unselected_either_order(levels):
    print(f"unselected wordlines at {levels[0]} and {levels[1]} V: the larger is reported")
    cycles = [Cycle("idle")]
    time = timeline(cycles)
    waves = wordline_waves(time, cycles, addressed)
    waves["rwl3"][:] = levels[0]
    waves["wwl9"][:] = levels[1]
    _, largest = wordline_faults(time, waves, cycles, VDD)
    assert largest == pytest.approx(0.10)


def q_waves(time, values):
    """values: list of (from_ns, word); Q steps to each word at its time."""
    waves = {}
    for bit in range(16):
        wave = np.zeros_like(time)
        for start, word in values:
            wave[time >= start * 1e-9] = VDD if word >> bit & 1 else 0.0
        waves[f"q{bit}"] = wave
    return waves


def test_bits_counted_and_held():
    print("two reads of 16 bits, both right and held: 32")
    cycles = [Cycle("read", 0, 0x00FF), Cycle("write", 1, 0), Cycle("read", 1, 0xF0F0), Cycle("idle")]
    time = timeline(cycles)
    waves = q_waves(time, [(0, 0), (edge_ns(0) + 3, 0x00FF), (edge_ns(2) + 3, 0xF0F0)])
    assert bits_ok(time, waves, cycles, VDD) == 32


def test_bit_lost_in_write_cycle():
    print("Q changes during the write after a read: those bits are not counted")
    cycles = [Cycle("read", 0, 0x00FF), Cycle("write", 1, 0), Cycle("read", 1, 0xF0F0), Cycle("idle")]
    time = timeline(cycles)
    waves = q_waves(time, [(0, 0), (edge_ns(0) + 3, 0x00FF), (edge_ns(1) + 3, 0x0FFF), (edge_ns(2) + 3, 0xF0F0)])
    assert bits_ok(time, waves, cycles, VDD) == 32 - 4


def test_inverted_outputs_count_nothing():
    print("inverted Q: no bit counted")
    cycles = [Cycle("read", 0, 0x1234), Cycle("idle")]
    time = timeline(cycles)
    waves = q_waves(time, [(0, 0x1234 ^ 0xFFFF)])
    assert bits_ok(time, waves, cycles, VDD) == 0


def test_crossing_of_ramp():
    print("ramp from 0 to 1 V over 10 ns crosses 0.25 V at 2.5 ns")
    time = np.linspace(0, 10e-9, 11)
    wave = np.linspace(0, 1, 11)
    assert crossing_ns(time, wave, 0.25, 0, 10) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        crossing_ns(time, wave, 0.25, 0, 10, rising=False)


def test_crossing_picks_requested_edge():
    print("pulse: the falling crossing is the later one")
    time = np.linspace(0, 10e-9, 101)
    wave = np.where((time > 2e-9) & (time < 6e-9), 1.0, 0.0)
    rising = crossing_ns(time, wave, 0.5, 0, 10, rising=True)
    falling = crossing_ns(time, wave, 0.5, 0, 10, rising=False)
    assert rising == pytest.approx(2.05, abs=0.06)
    assert falling == pytest.approx(5.95, abs=0.06)


def test_load_waves_rejects_bad_files(tmp_path):
    print("missing, truncated, short and garbled wave files raise")
    with pytest.raises(FileNotFoundError):
        load_waves(tmp_path / "none.dat", ["a"])
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError):
        load_waves(short, ["a", "b", "c"])
    single = tmp_path / "single.dat"
    single.write_text("0 1\n")
    with pytest.raises(ValueError):
        load_waves(single, ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(ValueError):
        load_waves(garbled, ["a"])
    backwards = tmp_path / "backwards.dat"
    backwards.write_text("0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(ValueError):
        load_waves(backwards, ["a"])
