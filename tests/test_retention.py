"""Retention run checks."""

import numpy as np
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


def test_supply_terminals_list_a_capacitor_plate_on_vdd(tmp_path):
    print("a MIM capacitor from VDD to the gate gives its PLUS plate; one between other nodes gives nothing")
    netlist = tmp_path / "switch.sp"
    netlist.write_text(
        ".subckt sonde_power_switch vdd vdda sleep vss\n"
        "XMF vdd gate vdda vss sg13_lv_nmos w=3u l=1u\n"
        "XCG vdd gate cap_cmim w=12u l=12u\n"
        "XCB gate vss cap_cmim w=5u l=5u\n.ends sonde_power_switch\n")
    assert supply_terminals(netlist) == [("xmf", "sg13_lv_nmos", "ide"), ("xcg", "cap_cmim", "plus")]


def test_capacitor_current_signs():
    print("5 pA through the series resistor into a PLUS plate on VDD is drawn; on a MINUS plate it is returned")
    assert supply_current(5e-12, "cap_cmim", "plus") == pytest.approx(5e-12)
    assert supply_current(5e-12, "cap_cmim", "minus") == pytest.approx(-5e-12)
    with pytest.raises(ValueError):
        supply_current(5e-12, "cap_cmim", "ise")


def test_forcing_sets_both_latches_of_every_vddp_register():
    print("the wake forces master and slave of every VDDP register, as a write or as a read by supply")
    from sonde import retention
    lines = retention.forcing(retention.retention_sequence())
    switches = [line for line in lines if line.startswith("S")]
    assert len(switches) == 2 * 2 * len(retention.REGISTERS)
    assert "SQWRITEEN xram.xcontrol.xfen.net5 xram.vddp force_write 0 force_switch" in lines
    assert "SMWRITEEN xram.xcontrol.xfen.net6 0 force_write 0 force_switch" in lines
    assert "SQREADWE xram.xcontrol.xfwe.net5 0 force_read 0 force_switch" in lines
    assert "SMREADWE xram.xcontrol.xfwe.net6 xram.vddp force_read 0 force_switch" in lines
    sources = [line for line in lines if line.startswith("VFORCE")]
    assert "{vdd>1.2?vdd:0}" in sources[0] and "{vdd>1.2?0:vdd}" in sources[1]


def test_forcing_opens_while_clock_is_high():
    print("the forcing pulses end before CLK falls in the wake cycle, so the registers keep the state")
    from sonde import retention
    cycles = retention.retention_sequence()
    wake = retention.edge_ns(retention.wake_cycle(cycles), retention.SETTLE_NS)
    for line in retention.forcing(cycles):
        if line.startswith("VFORCE"):
            times = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()[0::2]]
            assert times[-1] < (wake + 10.0) * 1e-9


def test_first_above_finds_the_crossing():
    print("a ramp reaches 0.98 V 49 ns after the start, and never reaches 1.5 V")
    from sonde import retention
    time = np.linspace(0, 100e-9, 1001)
    wave = np.clip(time / 50e-9, 0, 1.0)
    assert retention.first_above(time, wave, 0.98, 0.0) == pytest.approx(49.0, abs=0.11)
    assert retention.first_above(time, wave, 1.5, 0.0) is None
