import math

import numpy as np
import pytest

from sonde import model
from sonde.latch_noise import SimulationError
from sonde.sequence import Cycle

VDD = 1.2


def ramp(time, start_ns, rise_ns, low=0.0, high=VDD):
    return np.clip((time * 1e9 - start_ns) / rise_ns, 0.0, 1.0) * (high - low) + low


def test_read_timing_known_edges():
    time = np.linspace(0, 30e-9, 30001)
    second = model.FIRST_EDGE_NS + model.CYCLE_NS
    waves = {
        "clk": ramp(time, model.FIRST_EDGE_NS, 0.1) - ramp(time, 12.0, 0.1) + ramp(time, second, 0.1),
        "rwl": ramp(time, second + 1.0, 0.2),
        "sae": ramp(time, 3.0, 0.1) - ramp(time, 12.5, 0.1) + ramp(time, second + 1.6, 0.1),
    }
    t_wl, t_sae = model.read_timing(time, waves, VDD)
    assert t_wl == pytest.approx(1.05, abs=2e-3)
    assert t_sae == pytest.approx(1.6, abs=2e-3)


def test_read_column_known_current_and_capacitance():
    # 20 uA from 40 fF: 0.5 V/ns after RWL reaches VDD/2 at 1 ns
    time = np.linspace(0, 3e-9, 3001)
    on = time > 1e-9
    waves = {
        "rwl": ramp(time, 0.9, 0.2),
        "rbl": VDD - np.where(on, (time - 1e-9) * 20e-6 / 40e-15, 0.0),
        "iread": np.where(on, 20e-6, 0.0),
    }
    current, capacitance = model.read_column(time, waves, VDD)
    assert current == pytest.approx(20.0, rel=0.01)
    assert capacitance == pytest.approx(40.0, rel=0.01)


def test_read_column_refuses_a_column_that_does_not_discharge():
    time = np.linspace(0, 3e-9, 301)
    waves = {"rwl": ramp(time, 0.9, 0.2), "rbl": np.full_like(time, VDD), "iread": np.zeros_like(time)}
    with pytest.raises(ValueError):
        model.read_column(time, waves, VDD)


def sense_waves(time, sense_ns, decide, follow):
    waves = {"sae": ramp(time, sense_ns - 0.05, 0.1)}
    for (name, _dv, high), decided, output in zip(model.SENSE_POINTS, decide, follow):
        waves[f"set_{name}"] = ramp(time, sense_ns + decided - 0.05, 0.1)
        rising = ramp(time, sense_ns + decided + output - 0.05, 0.1)
        waves[f"q_{name}"] = rising if high else VDD - rising
    return waves


def test_sense_delays_read_each_point_in_its_direction():
    time = np.linspace(0, 6e-9, 6001)
    waves = sense_waves(time, 3.0, (0.5, 0.4, 0.3), (0.1, 0.2, 0.15))
    delays = model.sense_delays(time, waves, VDD)
    assert [point[0] for point in delays] == [point[1] for point in model.SENSE_POINTS]
    assert [round(point[1], 3) for point in delays] == [0.5, 0.4, 0.3]
    assert [round(point[2], 3) for point in delays] == [0.1, 0.2, 0.15]


def test_sense_delays_fail_without_a_decision():
    time = np.linspace(0, 6e-9, 601)
    waves = sense_waves(time, 3.0, (0.5, 0.4, 0.3), (0.1, 0.2, 0.15))
    waves["set_mid"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        model.sense_delays(time, waves, VDD)


def test_fit_sense_recovers_known_constants():
    t0, tau = 0.2, 0.08
    points = [(dv, t0 + tau * math.log(VDD / dv), 0.1) for dv in (0.04, 0.12, 0.36)]
    fitted_t0, fitted_tau, residual = model.fit_sense(points, VDD)
    assert fitted_t0 == pytest.approx(t0, abs=1e-9)
    assert fitted_tau == pytest.approx(tau, abs=1e-9)
    assert residual < 1e-9


def test_fit_sense_refuses_too_few_or_inverted_points():
    with pytest.raises(ValueError):
        model.fit_sense([(0.04, 0.5, 0.1), (0.12, 0.4, 0.1)], VDD)
    with pytest.raises(ValueError):
        model.fit_sense([(0.04, 0.3, 0.1), (0.12, 0.4, 0.1), (0.36, 0.5, 0.1)], VDD)


def test_access_error_in_both_orders():
    assert model.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.access_error_pct(2.0, 2.2) == pytest.approx(100 * 0.2 / 2.2)
    with pytest.raises(ValueError):
        model.access_error_pct(float("nan"), 2.0)


def test_model_figures_read_and_refuse_garbled_logs():
    log = "model_reads = 5\nmodel_margin_mv = 45.0000\nmodel_access_ns = 2.8100\nmodel_errors = 0\n"
    figures = model.model_figures(log)
    assert figures == {"model_reads": 5, "model_margin_mv": 45.0, "model_access_ns": 2.81, "model_errors": 0}
    with pytest.raises(SimulationError):
        model.model_figures(log.replace("model_access_ns = 2.8100", "model_access_ns = 2.8x"))
    with pytest.raises(SimulationError):
        model.model_figures(log.replace("model_reads = 5\n", ""))


def test_sequence_file_lines(tmp_path):
    path = tmp_path / "sequence.hex"
    model.sequence_file(path, [Cycle("idle"), Cycle("write", 5, 0xFFFF), Cycle("read", 10, 0x00A5)])
    assert path.read_text() == "0 0 0000\n1 5 ffff\n2 a 00a5\n"


def test_wire_loads_refuse_a_schematic_array():
    schematic = ".subckt sonde_array rbl0 ref0 rwl10 wwl10 vss\nX1 rbl0 rwl10 x vss sg13_lv_nmos w=0.3u l=0.13u\n.ends\n"
    with pytest.raises(model.NetlistError):
        model.wire_loads(schematic)


def test_generated_decks_match_their_generator():
    assert model.TIMING_DECK.read_text() == model.timing_deck()
    assert model.COLUMN_DECK.read_text() == model.column_deck()


RC_DECK = """* rc test deck
V1 a 0 1
R1 a b 1k
C1 b 0 1p
{ic}
.tran 1n 10n
.control
run
print v(b)[length(v(b)) - 1]
.endc
.end
"""


def test_ngspice_run_refuses_an_initial_condition_on_a_missing_node(tmp_path):
    model.run_ngspice(tmp_path, "rc_good", RC_DECK.format(ic=".ic v(b)=0"))
    with pytest.raises(SimulationError, match="non-existent"):
        model.run_ngspice(tmp_path, "rc_missing", RC_DECK.format(ic=".ic v(nosuch)=0 v(b)=0"))
