"""Replica read path measurement tests."""

import numpy as np
import pytest

from sonde import replica
from sonde.latch_noise import SimulationError

VDD = 1.2


def inverter(rrbl, trip, slope=0.02):
    return VDD / (1 + np.exp((rrbl - trip) / slope))


@pytest.mark.parametrize("trip", [0.55, 0.70])
def test_trip_point_of_a_known_inverter(trip):
    print(f"an inverter that crosses VDD/2 at {trip} V trips there")
    rrbl = np.linspace(0, VDD, 1201)
    assert replica.trip_point(rrbl, inverter(rrbl, trip), VDD) == pytest.approx(trip, abs=1e-3)


def test_trip_point_is_vdd_when_the_detector_fires_at_once():
    print("an output already high with RRBL at VDD gives a trip point of VDD")
    rrbl = np.linspace(0, VDD, 121)
    assert replica.trip_point(rrbl, np.full_like(rrbl, VDD), VDD) == VDD


def test_trip_point_refuses_a_detector_that_never_fires():
    print("an output that stays low even with RRBL at VSS raises")
    rrbl = np.linspace(0, VDD, 121)
    with pytest.raises(ValueError):
        replica.trip_point(rrbl, np.zeros_like(rrbl), VDD)


@pytest.mark.parametrize("rrbl", [np.linspace(0, 0.9, 91), np.linspace(VDD, 0, 121), np.array([0.0, VDD])])
def test_trip_point_refuses_a_short_or_reversed_sweep(rrbl):
    print("a sweep that stops short of VDD, runs downwards or has two points raises")
    with pytest.raises(ValueError):
        replica.trip_point(rrbl, inverter(rrbl, 0.6), VDD)


def ramp(time, start_ns, rise_ns, low=0.0, high=VDD):
    return np.clip((time * 1e9 - start_ns) / rise_ns, 0.0, 1.0) * (high - low) + low


def read_waves(sae_ns, rbl_rate, rrbl_rate=3.0):
    """RWLEN at 1.0 ns, RWL and RRWL reach VDD/2 at 1.1 ns, RBL and RRBL fall linearly (V/ns)
    from then, SAE reaches VDD/2 at sae_ns and Q falls 0.3 ns later."""
    time = np.linspace(0, 4e-9, 40001)
    since = np.clip(time * 1e9 - 1.1, 0.0, None)
    return time, {
        "rwlen": ramp(time, 0.95, 0.1),
        "rwl": ramp(time, 1.05, 0.1),
        "rrwl": ramp(time, 1.05, 0.1),
        "rbl": np.clip(VDD - rbl_rate * since, 0.0, VDD),
        "rrbl": np.clip(VDD - rrbl_rate * since, 0.0, VDD),
        "det": ramp(time, sae_ns - 0.25, 0.1),
        "sae": ramp(time, sae_ns - 0.05, 0.1),
        "q": VDD - ramp(time, sae_ns + 0.25, 0.1),
    }


@pytest.mark.parametrize("sae_ns, rate, fall", [(1.6, 0.8, 384.0), (1.6, 1.6, 768.0), (2.1, 0.8, 784.0)])
def test_fall_at_sae(sae_ns, rate, fall):
    print(f"RBL falling {rate} V/ns from 1.1 ns, read 20 ps before SAE at {sae_ns} ns: {fall} mV")
    time, waves = read_waves(sae_ns, rate)
    figures = replica.read_figures(time, waves, VDD, 0.6)
    assert figures["rbl_fall_mv"] == pytest.approx(fall, abs=1.0)
    assert figures["sae_after_rwl_ns"] == pytest.approx(sae_ns - 1.1, abs=2e-3)
    assert figures["sense_ns"] == pytest.approx(0.3, abs=2e-3)


def test_replica_and_detector_times():
    print("RRBL falls 3 V/ns to a trip point 0.6 V down, 0.2 ns after RRWL; SAE follows 0.3 ns later")
    time, waves = read_waves(1.6, 0.8)
    figures = replica.read_figures(time, waves, VDD, 0.6)
    assert figures["t_replica_ns"] == pytest.approx(0.2, abs=2e-3)
    assert figures["t_det_ns"] == pytest.approx(0.3, abs=2e-3)


def test_no_detector_times_when_it_fires_at_once():
    print("with a trip point of VDD the replica and detector times are not given")
    time, waves = read_waves(1.6, 0.8)
    figures = replica.read_figures(time, waves, VDD, VDD)
    assert "t_det_ns" not in figures and "t_replica_ns" not in figures


def test_read_without_sae_fails():
    print("a read in which SAE never rises raises")
    time, waves = read_waves(1.6, 0.8)
    waves["sae"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        replica.read_figures(time, waves, VDD, 0.6)


def test_read_whose_q_holds_fails():
    print("a read of 0 whose Q stays high raises")
    time, waves = read_waves(1.6, 0.8)
    waves["q"] = np.full_like(time, VDD)
    with pytest.raises(ValueError):
        replica.read_figures(time, waves, VDD, 0.6)


def capacitance_log(rbl, rrbl):
    lines = []
    for point, (first, second) in enumerate(zip(rbl, rrbl)):
        lines += [f"c_rbl_{point} = {first:.6e}", f"c_rrbl_{point} = {second:.6e}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rbl, rrbl", [([41, 41, 41, 42, 42], [43, 43, 44, 44, 44]),
                                       ([43, 43, 44, 44, 44], [41, 41, 41, 42, 42])])
def test_capacitances_are_means_over_the_levels(rbl, rrbl):
    print(f"RBL {rbl} fF and RRBL {rrbl} fF at five levels: their means")
    mean_rbl, mean_rrbl = replica.capacitances(capacitance_log(rbl, rrbl), "deck")
    assert mean_rbl == pytest.approx(np.mean(rbl))
    assert mean_rrbl == pytest.approx(np.mean(rrbl))


def test_capacitances_refuse_a_missing_level():
    print("a log that lacks one level raises")
    log = capacitance_log([41] * 5, [42] * 5).replace("c_rrbl_3", "c_rrbl_x")
    with pytest.raises(SimulationError):
        replica.capacitances(log, "deck")


def test_capacitances_refuse_a_garbled_value():
    print("a level printed as nan raises")
    log = capacitance_log([41] * 5, [42] * 5).replace("c_rbl_2 = 4.100000e+01", "c_rbl_2 = nan")
    with pytest.raises(SimulationError):
        replica.capacitances(log, "deck")
