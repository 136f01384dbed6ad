"""Retention run checks."""

import pytest

from sonde.retention import (SLEEP_CYCLES, cell_faults, cell_nodes, load_cells, retention_sequence, stored_bit,
                             supply_current, supply_terminals, wake_cycle)

VDDA = 0.62


def stored_values():
    values = {}
    for row, column, true, complement in cell_nodes():
        bit = stored_bit(row, column)
        values[true] = VDDA if bit else 0.0
        values[complement] = 0.0 if bit else VDDA
    return values


def write_cells(path, values, count=None):
    lines = [str(len(values) if count is None else count)] + [f"{node} {value:g}" for node, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def test_sequence_wakes_after_sleep():
    print(f"{SLEEP_CYCLES} clocked sleep cycles, then the wake edge, then 16 reads")
    cycles = retention_sequence()
    assert wake_cycle(cycles) == SLEEP_CYCLES
    assert all(cycle.sleep for cycle in cycles[:SLEEP_CYCLES])
    assert cycles[SLEEP_CYCLES].operation == "idle"
    assert [cycle.address for cycle in cycles if cycle.operation == "read"] == list(range(16))


def test_stored_pattern_has_no_fault(tmp_path):
    print("512 cell nodes at their rails")
    write_cells(tmp_path / "cells.txt", stored_values())
    assert cell_faults(load_cells(tmp_path / "cells.txt"), VDDA) == []


@pytest.mark.parametrize("level", [0.2 * VDDA, 0.5 * VDDA])
def test_node_off_rail_is_a_fault(tmp_path, level):
    print(f"one storage node at {level:.3f} V of a {VDDA} V supply")
    values = stored_values()
    node = next(iter(values))
    values[node] = level
    write_cells(tmp_path / "cells.txt", values)
    faults = cell_faults(load_cells(tmp_path / "cells.txt"), VDDA)
    assert len(faults) == 1 and node in faults[0]


def test_flipped_cell_is_two_faults(tmp_path):
    print("a flipped cell shows on both of its nodes")
    values = stored_values()
    _, _, true, complement = next(cell_nodes())
    values[true], values[complement] = values[complement], values[true]
    write_cells(tmp_path / "cells.txt", values)
    assert len(cell_faults(load_cells(tmp_path / "cells.txt"), VDDA)) == 2


def test_truncated_cell_file_raises(tmp_path):
    print("a cell file shorter than its count, or garbled, raises")
    values = stored_values()
    write_cells(tmp_path / "short.txt", dict(list(values.items())[:100]), count=512)
    with pytest.raises(ValueError):
        load_cells(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("512\nxram.xarray.q_0_0 abc\n")
    with pytest.raises(ValueError):
        load_cells(tmp_path / "garbled.txt")
    with pytest.raises(FileNotFoundError):
        load_cells(tmp_path / "none.txt")


def test_supply_terminals_from_netlist(tmp_path):
    print("a header and a follower on VDD give their source, bulk and drain terminals")
    netlist = tmp_path / "switch.sp"
    netlist.write_text(
        "* switch\n.subckt sonde_power_switch vdd vdda sleep vss\n"
        "XMH vdda sleep vdd vdd sg13_lv_pmos w=4u l=0.13u\n"
        "XMF vdd gate vdda vss sg13_lv_nmos w=3u l=0.13u\n"
        "XMS gate gate vss vss sg13_lv_nmos w=1u l=1u\n.ends sonde_power_switch\n")
    assert supply_terminals(netlist) == [
        ("xmh", "sg13_lv_pmos", "ise"), ("xmh", "sg13_lv_pmos", "ibe"), ("xmf", "sg13_lv_nmos", "ide")]


def test_supply_terminals_reject_unknown_device(tmp_path):
    print("a device line the parser does not understand raises")
    netlist = tmp_path / "switch.sp"
    netlist.write_text(".subckt sonde_power_switch vdd vdda sleep vss\nXMH vdda sleep vdd\n.ends\n")
    with pytest.raises(ValueError):
        supply_terminals(netlist)


def test_supply_current_signs():
    print("30 nA into an NMOS drain and 12 nA into a PMOS source (reported as -12 nA) both count as drawn")
    assert supply_current(30e-9, "sg13_lv_nmos") == pytest.approx(30e-9)
    assert supply_current(-12e-9, "sg13_lv_pmos") == pytest.approx(12e-9)
