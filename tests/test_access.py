"""Access time and sense margin measurement tests."""

import numpy as np
import pytest

from sonde import access
from sonde.access import access_sequence, access_times_ns, sense_margins_mv
from sonde.sequence import CYCLE_NS, edge_ns

VDD = 1.08


def step(time, at_ns, before, after, edge_ns_long=0.05):
    return np.interp(time, [at_ns * 1e-9, (at_ns + edge_ns_long) * 1e-9], [before, after])


def synthetic(delays_ns, rbl_drop_v=0.3):
    """Ideal access waves: Q of each read moves delays_ns[k] after its clock edge."""
    cycles = access_sequence()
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
        for index in reads:
            if not cycles[index].data >> column & 1:
                dip = (time > (edge_ns(index) + 0.5) * 1e-9) & (time < (edge_ns(index) + CYCLE_NS / 2) * 1e-9)
                rbl[dip] = VDD - rbl_drop_v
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


def test_required_margin_uses_offset_statistics(monkeypatch):
    print("mean -4 mV and sigma 5 mV need 34 mV")
    monkeypatch.setattr(access, "SA_MEAN_OFFSET_MV", -4.0)
    monkeypatch.setattr(access, "SA_SIGMA_MV", 5.0)
    assert access.required_margin_mv() == pytest.approx(34.0)
