"""Access time and sense margin measurement tests."""

import numpy as np
import pytest

from sonde import access
from sonde.access import access_sequence, access_times_ns, sense_margins_mv
from sonde.sequence import CYCLE_NS, edge_ns

VDD = 1.08


def step(time, at_ns, before, after, edge_ns_long=0.05):
    return np.interp(time, [at_ns * 1e-9, (at_ns + edge_ns_long) * 1e-9], [before, after])


def synthetic(delays_ns, rbl_drop_v=0.3, droops_v=None, cycles=None, drops_v=None):
    """Ideal access waves: Q of each read moves delays_ns[k] after its clock edge, RBL of a read
    of 0 falls by drops_v[k] (or rbl_drop_v), and RBL of a read of 1 sags by droops_v[k]."""
    cycles = access_sequence() if cycles is None else cycles
    time = np.linspace(0, edge_ns(len(cycles)) * 1e-9, 40001)
    waves = {"clk": np.zeros_like(time), "sae": np.zeros_like(time)}
    for index in range(len(cycles)):
        start = edge_ns(index)
        waves["clk"] += step(time, start, 0, VDD) - step(time, start + CYCLE_NS / 2, 0, VDD)
    q_words = [(0.0, 0)]
    reads = [index for index, cycle in enumerate(cycles) if cycle.operation == "read"]
    for count, index in enumerate(reads):
        q_words.append((edge_ns(index) + delays_ns[count], cycles[index].data))
        sense = edge_ns(index) + 1.0
        waves["sae"] += step(time, sense, 0, VDD) - step(time, edge_ns(index) + CYCLE_NS / 2, 0, VDD)
    for bit in range(16):
        wave = np.zeros_like(time)
        level = 0.0
        for at, word in q_words:
            new = VDD if word >> bit & 1 else 0.0
            wave = np.where(time >= at * 1e-9, step(time, at, level, new), wave)
            level = new
        waves[f"q{bit}"] = wave
    for column in range(16):
        waves[f"ref{column}"] = np.full_like(time, VDD - 0.12)
        rbl = np.full_like(time, VDD)
        for count, index in enumerate(reads):
            dip = (time > (edge_ns(index) + 0.5) * 1e-9) & (time < (edge_ns(index) + CYCLE_NS / 2) * 1e-9)
            if not cycles[index].data >> column & 1:
                rbl[dip] = VDD - (drops_v[count] if drops_v else rbl_drop_v)
            elif droops_v:
                rbl[dip] = VDD - droops_v[count]
        waves[f"rbl{column}"] = rbl
    return time, waves, cycles


@pytest.mark.parametrize("delays", [[1.0, 1.5, 2.5, 1.2, 1.1], [1.0, 2.5, 1.5, 1.1, 1.2]])
def test_access_time_is_slowest_read(delays):
    print(f"Q delays {delays} ns: the timed reads are the last four, the slowest is 2.5 ns")
    time, waves, cycles = synthetic(delays)
    times = access_times_ns(time, waves, cycles, VDD)
    assert len(times) == 4
    assert max(times) == pytest.approx(2.5, abs=0.01)


def test_sense_margin_signs():
    print("a 1 sits 120 mV above REF and a 0 180 mV below it: margins +120 and +180 mV")
    time, waves, cycles = synthetic([1.5] * 5)
    margins = sense_margins_mv(time, waves, cycles, VDD)
    assert min(margins) == pytest.approx(120, abs=0.5)
    assert max(margins) == pytest.approx(180, abs=0.5)


def test_sense_margin_wrong_side_is_negative():
    print("a 0 whose RBL stays above REF gives a negative margin")
    time, waves, cycles = synthetic([1.5] * 5, rbl_drop_v=0.05)
    assert min(sense_margins_mv(time, waves, cycles, VDD)) == pytest.approx(-70, abs=0.5)


def test_required_margin_from_offset_limit():
    print("six times the 10 mV sigma limit and the 15 mV mean bound need 75 mV")
    assert access.REQUIRED_MARGIN_MV == pytest.approx(75.0)


def test_sequence_reads_one_right_after_writes_of_both_data():
    print("each column reads a 1 right after a write of 0 and right after a write of 1")
    cycles = access_sequence()
    after = [cycles[index - 1].data for index, cycle in enumerate(cycles)
             if cycle.operation == "read" and cycle.data == access.ONES and cycles[index - 1].operation == "write"]
    assert sorted(after) == [access.ZEROS, access.ONES]


@pytest.mark.parametrize("droops, worst", [([0, 0.04, 0, 0.01, 0], 40.0), ([0, 0.01, 0, 0.04, 0], 40.0)])
def test_droop_is_largest_after_a_write(droops, worst):
    print(f"RBL of the reads of 1 sags {droops} V: the worst droop after a write is {worst} mV")
    time, waves, cycles = synthetic([1.5] * 5, droops_v=droops)
    assert max(access.droops_after_write_mv(time, waves, cycles, VDD)) == pytest.approx(worst, abs=0.5)


def test_droop_needs_a_read_after_a_write():
    print("a sequence with no read of a 1 right after a write raises")
    time, waves, cycles = synthetic([1.5] * 5)
    reads_only = [cycle if cycle.operation != "write" else access.Cycle("idle") for cycle in cycles]
    with pytest.raises(ValueError):
        access.droops_after_write_mv(time, waves, reads_only, VDD)


def test_fall_is_smallest_drop_of_a_zero():
    print("every RBL that reads 0 falls 300 mV before SAE: the fall is 300 mV")
    time, waves, cycles = synthetic([1.5] * 5)
    assert min(access.falls_mv(time, waves, cycles, VDD)) == pytest.approx(300, abs=0.5)


def test_fall_needs_a_read_of_zero():
    print("a sequence that reads no 0 raises")
    time, waves, cycles = synthetic([1.5] * 5)
    ones = [cycle if cycle.operation != "read" else access.Cycle("read", cycle.address, access.ONES) for cycle in cycles]
    with pytest.raises(ValueError):
        access.falls_mv(time, waves, ones, VDD)


def test_modes_sequence_changes_tsel_in_an_idle_cycle():
    print("TSEL rises only at an edge that registers EN = 0, and both modes read 1 after 0 and 0 after 1")
    cycles = access.modes_sequence()
    for before, after in zip(cycles, cycles[1:]):
        if after.tsel != before.tsel:
            assert after.operation == "idle"
    for chain in (False, True):
        reads = [cycle for cycle in cycles if cycle.operation == "read" and cycle.tsel == chain]
        assert {cycle.data for cycle in reads} == {access.ONES, access.ZEROS}


@pytest.mark.parametrize("delays, replica, chain", [([1.0, 2.0, 1.5, 2.6, 2.2], 2.0, 2.6),
                                                     ([1.0, 1.5, 2.0, 2.2, 2.6], 2.0, 2.6)])
def test_access_time_of_each_mode(delays, replica, chain):
    print(f"Q delays {delays} ns over the modes sequence: replica mode {replica} ns, delay-chain mode {chain} ns")
    cycles = access.modes_sequence()
    time, waves, cycles = synthetic(delays, cycles=cycles)
    assert max(access_times_ns(time, waves, cycles, VDD, chain=False)) == pytest.approx(replica, abs=0.01)
    assert max(access_times_ns(time, waves, cycles, VDD, chain=True)) == pytest.approx(chain, abs=0.01)


@pytest.mark.parametrize("drops, replica, chain", [([0.3, 0.3, 0.25, 0.3, 0.2], 250, 200),
                                                    ([0.3, 0.3, 0.2, 0.3, 0.25], 200, 250)])
def test_fall_of_each_mode(drops, replica, chain):
    print(f"RBL falls {drops} V in the reads of the modes sequence: replica {replica} mV, delay chain {chain} mV")
    cycles = access.modes_sequence()
    time, waves, cycles = synthetic([1.5] * 5, cycles=cycles, drops_v=drops)
    assert min(access.falls_mv(time, waves, cycles, VDD, chain=False)) == pytest.approx(replica, abs=0.5)
    assert min(access.falls_mv(time, waves, cycles, VDD, chain=True)) == pytest.approx(chain, abs=0.5)
