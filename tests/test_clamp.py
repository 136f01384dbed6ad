"""Clamp bench checks."""

import numpy as np
import pytest

from sonde import clamp

VDDA = 0.64


def write_waves(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def write_cells(path, vdda=VDDA, flip=None, count=None):
    values = {}
    for row, column, true, complement in clamp.cell_nodes():
        bit = clamp.stored_bit(row, column)
        if (row, column) == flip:
            bit = 1 - bit
        values[true] = vdda if bit else 0.0
        values[complement] = 0.0 if bit else vdda
    lines = [str(len(values) if count is None else count)] + [f"{node} {value:g}" for node, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return values


def settled_run(tmp_path, vdda, current):
    time = np.linspace(0, clamp.SETTLED_STOP_US * 1e-6, 41)
    write_waves(tmp_path / clamp.WAVE_FILE, time, vdda(time), np.full_like(time, current))
    write_cells(tmp_path / clamp.CELL_FILE)


def test_settled_clamp_prints_level_and_current(tmp_path, capsys):
    print("flat 0.64 V with 230 nA drawn from VDD (reported as -230 nA by the source)")
    settled_run(tmp_path, lambda time: np.full_like(time, VDDA), -230e-9)
    assert clamp.settled(tmp_path) == 0
    out = capsys.readouterr().out
    assert "vdda_v = 0.6400" in out
    assert "i_retention_na = 230.000" in out


def test_level_is_read_at_the_end(tmp_path, capsys):
    print("a supply that steps from 0.70 V to 0.62 V within the first microsecond is read at 0.62 V")
    settled_run(tmp_path, lambda time: np.where(time < 1e-6, 0.70, 0.62), -100e-9)
    assert clamp.settled(tmp_path) == 0
    assert "vdda_v = 0.6200" in capsys.readouterr().out


@pytest.mark.parametrize("direction", [1, -1])
def test_moving_supply_gives_no_figure(tmp_path, capsys, direction):
    print(f"VDDA still approaching from {'above' if direction > 0 else 'below'}, 10 mV left, 2 us time constant")
    settled_run(tmp_path, lambda time: VDDA + direction * 0.02 * np.exp(-time / 2e-6), -230e-9)
    assert clamp.settled(tmp_path) == 1
    assert "vdda_v" not in capsys.readouterr().out


def test_cell_off_rail_gives_no_figure(tmp_path, capsys):
    print("one flipped cell shows on both of its nodes and voids the run")
    values = write_cells(tmp_path / "cells.txt", flip=(3, 5))
    assert len(clamp.cell_faults(values, VDDA)) == 2
    time = np.linspace(0, clamp.SETTLED_STOP_US * 1e-6, 41)
    write_waves(tmp_path / clamp.WAVE_FILE, time, np.full_like(time, VDDA), np.full_like(time, -230e-9))
    assert clamp.settled(tmp_path) == 1
    assert "vdda_v" not in capsys.readouterr().out


def test_node_at_half_supply_is_a_fault():
    print("a storage node at half the supply is off its rail")
    values = {node: 0.0 for _, _, true, complement in clamp.cell_nodes() for node in (true, complement)}
    for row, column, true, complement in clamp.cell_nodes():
        values[true if clamp.stored_bit(row, column) else complement] = VDDA
    values["xarray.q_0_0"] = 0.5 * VDDA
    faults = clamp.cell_faults(values, VDDA)
    assert len(faults) == 1 and "xarray.q_0_0" in faults[0]


def test_missing_truncated_or_garbled_inputs_raise(tmp_path):
    print("a missing wave file, a short or garbled cell file and a cut wave file raise")
    with pytest.raises(FileNotFoundError):
        clamp.settled(tmp_path)
    write_cells(tmp_path / "short.txt", count=600)
    with pytest.raises(ValueError):
        clamp.load_cells(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("512\nxarray.q_0_0 abc\n")
    with pytest.raises(ValueError):
        clamp.load_cells(tmp_path / "garbled.txt")
    time = np.linspace(0, 0.5 * clamp.SETTLED_STOP_US * 1e-6, 21)
    write_waves(tmp_path / clamp.WAVE_FILE, time, np.full_like(time, VDDA), np.full_like(time, -230e-9))
    write_cells(tmp_path / clamp.CELL_FILE)
    with pytest.raises(ValueError):
        clamp.settled(tmp_path)


def test_startup_reads_the_final_level(tmp_path, capsys):
    print("VDDA rising through 0.6 V at 300 us to 0.70 V at the end")
    time = np.linspace(0, clamp.STARTUP_STOP_US * 1e-6, 401)
    vdd = np.minimum(time / (clamp.RAMP_US * 1e-6), 1.0) * 1.08
    vdda = np.interp(time, [0, 300e-6, clamp.STARTUP_STOP_US * 1e-6], [0, 0.6, 0.7])
    write_waves(tmp_path / clamp.WAVE_FILE, time, vdd, vdda)
    assert clamp.startup(tmp_path) == 0
    out = capsys.readouterr().out
    assert "vdda_startup_v = 0.7000" in out
    assert "0.6 V reached at 300.00 us" in out


def test_startup_that_stops_early_raises(tmp_path):
    print("a start-up run cut at half its length raises")
    time = np.linspace(0, 0.5 * clamp.STARTUP_STOP_US * 1e-6, 101)
    write_waves(tmp_path / clamp.WAVE_FILE, time, np.full_like(time, 1.08), np.full_like(time, 0.7))
    with pytest.raises(ValueError):
        clamp.startup(tmp_path)


def entry_run(tmp_path, vdda, flip_at=None):
    ramp, start, stop = clamp.entry_times()
    time = np.linspace(0, stop, 2001)
    vdd = np.where(time < ramp, 1.08 * time / ramp, 1.08)
    sleep = np.where(time < start, 0.0, 1.08)
    gate = np.full_like(time, 0.85)
    write_waves(tmp_path / clamp.WAVE_FILE, time, vdd, sleep, vdda(time), gate)
    for index, path in enumerate(clamp.ENTRY_CELL_FILES):
        level = float(vdda(np.array([start if index == 0 else stop - 10e-9]))[0])
        write_cells(tmp_path / path, vdda=level, flip=(2, 7) if flip_at == index else None)


def awake_then_dip(time):
    _, start, _ = clamp.entry_times()
    after = np.clip(time - start, 0, None)
    return np.where(time < start, 1.08, 0.65 + 0.43 * np.exp(-after / 0.3e-6) - 0.08 * np.exp(-after / 20e-6)
                    * (1 - np.exp(-after / 1e-6)))


def test_entry_gives_lowest_supply_after_entry(tmp_path, capsys):
    print("VDDA falls from 1.08 V after entry and dips to about 0.59 V before settling at 0.65 V")
    entry_run(tmp_path, awake_then_dip)
    assert clamp.entry(tmp_path) == 0
    out = capsys.readouterr().out
    figure = float(out.split("vdda_entry_min_v = ")[1].split()[0])
    assert 0.58 < figure < 0.6


def test_entry_ignores_the_awake_supply(tmp_path, capsys):
    print("VDD rising from 0 V before entry does not count as a low VDDA")
    start = clamp.entry_times()[1]
    entry_run(tmp_path, lambda time: np.where(time < start + 1e-6, 1.08 * np.minimum(time / 20e-9, 1), 0.7))
    assert clamp.entry(tmp_path) == 0
    assert "vdda_entry_min_v = 0.7000" in capsys.readouterr().out


@pytest.mark.parametrize("moment", [0, 1])
def test_entry_cell_off_rail_gives_no_figure(tmp_path, capsys, moment):
    print(f"a flipped cell {'at entry' if moment == 0 else 'at the end'} voids the run")
    entry_run(tmp_path, awake_then_dip, flip_at=moment)
    assert clamp.entry(tmp_path) == 1
    assert "vdda_entry_min_v" not in capsys.readouterr().out


def test_entry_truncated_run_raises(tmp_path):
    print("a run that ends before the sleep window does is an error")
    ramp, start, stop = clamp.entry_times()
    time = np.linspace(0, 0.5 * stop, 101)
    write_waves(tmp_path / clamp.WAVE_FILE, time, time, time, time, time)
    with pytest.raises(ValueError):
        clamp.entry(tmp_path)
