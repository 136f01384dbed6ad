import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sonde import access, model
from sonde.latch_noise import SimulationError
from sonde.sequence import Cycle, stimulus

VDD = 1.2


def ramp(time, start_ns, rise_ns, low=0.0, high=VDD):
    return np.clip((time * 1e9 - start_ns) / rise_ns, 0.0, 1.0) * (high - low) + low


def timing_waves(time, delays):
    """Clock, RWL, RRWL and SAE with (t_wl, t_rwl, t_sae) after the one clock edge."""
    edge = model.TIMED_EDGE_NS
    wordline, replica, sense = delays
    return {
        "clk": ramp(time, edge, model.EDGE_NS),
        "rwl": ramp(time, edge + model.EDGE_NS / 2 + wordline - 0.1, 0.2),
        "rrwl": ramp(time, edge + model.EDGE_NS / 2 + replica - 0.1, 0.2),
        "sae": ramp(time, edge + model.EDGE_NS / 2 + sense - 0.05, 0.1),
    }


@pytest.mark.parametrize("delays", [(1.0, 1.1, 1.6), (1.7, 1.72, 2.4), (1.2, 1.1, 1.0)])
def test_read_timing_known_delays(delays):
    time = np.linspace(0, model.TIMING_STOP_NS * 1e-9, 6001)
    assert model.read_timing(time, timing_waves(time, delays), VDD) == pytest.approx(delays, abs=2e-3)


@pytest.mark.parametrize("missing", ["clk", "rrwl", "sae"])
def test_read_timing_fails_without_an_edge(missing):
    time = np.linspace(0, model.TIMING_STOP_NS * 1e-9, 6001)
    waves = timing_waves(time, (1.0, 1.1, 1.6))
    waves[missing] = np.zeros_like(time)
    with pytest.raises(ValueError):
        model.read_timing(time, waves, VDD)


def test_read_timing_fails_when_the_run_ends_before_sae():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        model.read_timing(time, timing_waves(time, (1.0, 1.1, 2.5)), VDD)


def fake_timing_runs(delays):
    """A stand-in for ngspice that writes the timing waves of each mode's run, or none where
    delays has no entry for the deck's mode."""
    def run(folder, name, text):
        chain = int(re.search(r"^\.param chain=(\d)$", text, re.MULTILINE).group(1))
        if chain not in delays:
            return ""
        time = np.linspace(0, model.TIMING_STOP_NS * 1e-9, 6001)
        waves = timing_waves(time, delays[chain])
        columns = [column for wave in model.TIMING_WAVES for column in (time, waves[wave])]
        np.savetxt(folder / "model_timing.dat", np.column_stack(columns))
        return ""
    return run


@pytest.mark.parametrize("delays", [{0: (1.2, 1.23, 1.61), 1: (1.22, 1.23, 1.70)},
                                    {0: (1.22, 1.23, 1.70), 1: (1.2, 1.23, 1.61)}])
def test_timing_runs_keep_each_mode_apart(tmp_path, monkeypatch, delays):
    monkeypatch.setattr(model, "run_ngspice", fake_timing_runs(delays))
    timings = model.timing_runs(tmp_path, "header.spice", "cells.spice", VDD, {})
    assert timings[""] == pytest.approx(delays[0], abs=2e-3)
    assert timings["_chain"] == pytest.approx(delays[1], abs=2e-3)
    assert (tmp_path / "model_timing_replica.dat").is_file() and (tmp_path / "model_timing_chain.dat").is_file()


@pytest.mark.parametrize("written", [0, 1])
def test_timing_runs_fail_when_a_run_writes_no_waves(tmp_path, monkeypatch, written):
    monkeypatch.setattr(model, "run_ngspice", fake_timing_runs({written: (1.2, 1.23, 1.61)}))
    with pytest.raises(OSError):
        model.timing_runs(tmp_path, "header.spice", "cells.spice", VDD, {})


def ic_levels(lines):
    """Node voltages of .ic lines, as written."""
    levels = {}
    for line in lines:
        assert line.startswith(".ic ")
        for item in line.split()[1:]:
            node, level = item.split("=", 1)
            assert node not in levels
            levels[node] = level
    return levels


def test_register_states_hold_a_read_of_the_first_row():
    levels = ic_levels(model.register_states())
    registers = ["en", "we", "tsel"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(16)]
    assert len(levels) == 2 * len(registers) + 4
    expected = {"en": "{vdd}", "we": "0", "a0": "{vdd}", "a1": "0", "a2": "{vdd}", "a3": "0"}
    expected.update({f"d{bit}": "0" for bit in range(16)})
    for name, level in expected.items():
        assert levels[f"v(xcontrol.xf{name}.net5)"] == level
        assert levels[f"v(xcontrol.xf{name}.net2)"] == {"{vdd}": "0", "0": "{vdd}"}[level]
    for name, output in (("sleep", "sleep_q"), ("sleeplate", "sleep_late")):
        assert levels[f"v(xsleep.{output})"] == "0"
        assert levels[f"v(xsleep.xf{name}.slave)"] == "{vdd}"
    assert levels["v(xcontrol.xftsel.net5)"] == "{chain*vdd}"
    assert levels["v(xcontrol.xftsel.net2)"] == "{vdd-chain*vdd}"


def test_first_and_timed_rows_differ_in_every_address_bit():
    assert model.FIRST_ROW ^ model.TIMED_ROW == 0b1111


def source_value(deck, name):
    found = [line.split(None, 3)[3] for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_timing_deck_makes_one_timed_read_in_the_mode_of_its_parameter():
    deck = model.timing_deck()
    assert deck.count("\n.param chain=0\n") == 1
    assert source_value(deck, "VCLK") == "PWL(0n 0 1.0n 0 1.1n {vdd})"
    assert source_value(deck, "VEN") == "{vdd}"
    assert source_value(deck, "VWE") == "0"
    assert source_value(deck, "VSLEEP") == "0"
    assert source_value(deck, "VTSEL") == "{chain*vdd}"
    assert [source_value(deck, f"VA{bit}") for bit in range(4)] == ["0", "{vdd}", "0", "{vdd}"]
    assert "\n.option trtol=1 method=trap klu\n" in deck
    assert f"\n.tran 20p {model.TIMING_STOP_NS}n 0 0.5n\n" in deck
    assert "\n".join(model.register_states()) in deck
    for column in range(16):
        assert f"\n.ic v(xsa{column}.qb)=0\n" in deck


@pytest.mark.parametrize("chain", [0, 1])
def test_timing_deck_takes_the_mode_from_the_bench(chain):
    deck = model.filled_deck(model.TIMING_DECK, "header.spice", "cells.spice", {"chain": chain})
    assert deck.count(".param chain=") == 1
    assert f"\n.param chain={chain}\n" in deck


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


def replica_waves(time, current, split_v, upper_ff, lower_ff):
    """RRWL at VDD/2 at 1 ns, then RRBL falling at a constant current on one capacitance above
    split_v and another below it."""
    rrwl = ramp(time, 0.9, 0.2)
    after = np.clip(time - 1e-9, 0.0, None)
    upper_time = (VDD - split_v) * upper_ff * 1e-15 / current
    upper = VDD - after * current / (upper_ff * 1e-15)
    lower = split_v - (after - upper_time) * current / (lower_ff * 1e-15)
    rrbl = np.clip(np.where(after < upper_time, upper, lower), 0.0, VDD)
    return {"rrwl": rrwl, "rrbl": rrbl, "ireplica": np.where(time > 1e-9, current, 0.0)}


def test_replica_discharge_known_current_and_capacitance():
    # six ports of 20 uA take 40 fF from VDD to VDD/2 in 0.2 ns
    time = np.linspace(0, 3e-9, 3001)
    current, capacitance = model.replica_discharge(time, replica_waves(time, 120e-6, 0.9, 40.0, 40.0), VDD)
    assert current == pytest.approx(120.0, rel=0.01)
    assert capacitance == pytest.approx(40.0, rel=0.01)


def test_replica_discharge_window_ends_at_half_vdd():
    # 40 fF over the top 0.3 V and 20 fF below it average to 30 fF from VDD to VDD/2
    time = np.linspace(0, 3e-9, 6001)
    _current, capacitance = model.replica_discharge(time, replica_waves(time, 120e-6, 0.9, 40.0, 20.0), VDD)
    assert capacitance == pytest.approx(30.0, rel=0.01)


def test_replica_discharge_refuses_a_missing_current_or_a_stalled_bitline():
    time = np.linspace(0, 3e-9, 3001)
    waves = replica_waves(time, 120e-6, 0.9, 40.0, 40.0)
    waves["ireplica"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        model.replica_discharge(time, waves, VDD)
    waves = replica_waves(time, 120e-6, 0.9, 40.0, 40.0)
    waves["rrbl"] = np.maximum(waves["rrbl"], 0.7)
    with pytest.raises(ValueError):
        model.replica_discharge(time, waves, VDD)


def test_replica_fall_and_detector_delay_known_answers():
    # 40 fF from 1.2 V to 0.66 V on six ports of 48 uA: 21.6 fC over 288 uA is 75 ps
    assert model.replica_fall_ns(40.0, VDD, 0.66, 6, 48.0) == pytest.approx(0.075, abs=1e-9)
    assert model.detector_ns(2.0, 1.6, 40.0, VDD, 0.66, 6, 48.0) == pytest.approx(0.325, abs=1e-9)

    # a detector that has fired with RRBL at VDD leaves SAE alone, even before RRWL
    assert model.replica_fall_ns(40.0, VDD, VDD, 6, 48.0) == 0.0
    assert model.detector_ns(1.5, 1.6, 40.0, VDD, VDD, 6, 48.0) == pytest.approx(-0.1, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (40.0, VDD, 1.3, 6, 48.0), (40.0, VDD, 0.0, 6, 48.0), (40.0, VDD, 0.66, 6, 0.0),
    (0.0, VDD, 0.66, 6, 48.0), (40.0, VDD, 0.66, 0, 48.0), (float("nan"), VDD, 0.66, 6, 48.0)])
def test_replica_fall_refuses_impossible_inputs(arguments):
    with pytest.raises(ValueError):
        model.replica_fall_ns(*arguments)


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


MODEL_LOG = """model_reads = 5
model_margin_mv = 45.0000
model_sae_ns = 2.3585
model_access_ns = 3.0450
model_errors = 0
model_reads_chain = 5
model_margin_chain_mv = -195.0000
model_sae_chain_ns = 2.1808
model_access_chain_ns = 0.0000
model_errors_chain = 6
"""


def test_model_figures_read_both_modes():
    figures = model.model_figures(MODEL_LOG)
    assert figures["model_margin_mv"] == 45.0
    assert figures["model_margin_chain_mv"] == -195.0
    assert figures["model_sae_ns"] == 2.3585
    assert figures["model_sae_chain_ns"] == 2.1808
    assert figures["model_errors_chain"] == 6


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("model_access_ns = 3.0450", "model_access_ns = 3.0x"),
    lambda log: log.replace("model_margin_chain_mv = -195.0000\n", ""),
    lambda log: log + "model_margin_mv = 50.0000\n",
    lambda log: log.replace("model_reads_chain = 5", "model_reads_chain = 0"),
    lambda log: log.replace("model_sae_ns = 2.3585", "model_sae_ns = nan"),
])
def test_model_figures_refuse_garbled_logs(garble):
    with pytest.raises(SimulationError):
        model.model_figures(garble(MODEL_LOG))


def test_model_sequence_changes_tsel_in_an_idle_cycle_only():
    cycles = model.model_sequence()
    changes = [index for index in range(1, len(cycles)) if cycles[index].tsel != cycles[index - 1].tsel]
    assert changes and all(cycles[index].operation == "idle" for index in changes)
    assert not cycles[0].tsel
    for tsel in (False, True):
        reads = [cycle.data for cycle in cycles if cycle.operation == "read" and cycle.tsel == tsel]
        assert 0x0000 in reads and 0xFFFF in reads


def test_access_cycles_time_both_changes_on_every_bit():
    cycles = model.access_cycles()
    assert cycles == access.modes_sequence()[:6]
    assert not any(cycle.tsel for cycle in cycles)
    rises = falls = 0
    for _index, cycle, previous in access.timed_reads(cycles):
        rises |= cycle.data & ~previous.data
        falls |= previous.data & ~cycle.data
    assert rises == 0xFFFF and falls == 0xFFFF


def test_model_sequence_repeats_the_access_cycles_on_the_delay_chain():
    replica = model.access_cycles()
    cycles = model.model_sequence()
    assert cycles[:len(replica)] == replica
    assert cycles[len(replica)] == Cycle("idle", tsel=True)
    assert cycles[len(replica) + 1:] == [replace(cycle, tsel=True) for cycle in replica]


def test_sequence_file_lines(tmp_path):
    path = tmp_path / "sequence.hex"
    model.sequence_file(path, [Cycle("idle"), Cycle("write", 5, 0xFFFF), Cycle("idle", tsel=True),
                               Cycle("read", 10, 0x00A5, tsel=True)])
    assert path.read_text() == "0 0 0000 0\n1 5 ffff 0\n0 0 0000 1\n2 a 00a5 1\n"


def typical(**changes):
    values = dict(t_wl_ns=1.2, i_read_ua=48.0, c_rbl_ff=40.0, t0_ns=0.26, tau_ns=0.027, v1_v=VDD, t_q_ns=0.08,
                  t_rwl_ns=1.2, c_rrbl_ff=40.0, v_m_v=0.66, t_det_ns=0.35, k=6, t_sae_chain_ns=1.65)
    values.update(changes)
    return model.Parameters(**values)


def test_model_gives_the_replica_equation_and_each_mode_its_own_margin(tmp_path):
    # replica SAE 1.2 + 0.075 + 0.35 = 1.625 ns; a 1 decides on 120 mV, t_0 + tau ln 10 = 0.3222 ns
    figures = model.run_model(tmp_path, typical(), VDD, model.model_sequence())
    assert figures["model_sae_ns"] == pytest.approx(1.625, abs=1e-4)
    assert figures["model_sae_chain_ns"] == pytest.approx(1.65, abs=1e-4)
    assert figures["model_access_ns"] == pytest.approx(1.625 + 0.3222 + 0.08, abs=1e-3)
    assert figures["model_access_chain_ns"] == pytest.approx(1.65 + 0.3222 + 0.08, abs=1e-3)
    assert figures["model_margin_mv"] == pytest.approx(45.0, abs=0.01)
    assert figures["model_errors"] == 0 and figures["model_errors_chain"] == 0


@pytest.mark.parametrize("failing", ["", "_chain"])
def test_model_keeps_an_early_sae_in_its_own_mode(tmp_path, failing):
    # SAE at 1.0 ns, before RWL: a 0 still sits at VDD, 120 mV on the wrong side of VREF
    early = typical(t_det_ns=1.0 - 1.275) if failing == "" else typical(t_sae_chain_ns=1.0)
    figures = model.run_model(tmp_path, early, VDD, model.model_sequence())
    passing = "_chain" if failing == "" else ""
    assert figures[f"model_margin{failing}_mv"] == pytest.approx(-195.0, abs=0.01)
    assert figures[f"model_errors{failing}"] > 0
    assert figures[f"model_margin{passing}_mv"] == pytest.approx(45.0, abs=0.01)
    assert figures[f"model_errors{passing}"] == 0


def test_model_reads_unknown_on_the_edge_that_changes_tsel(tmp_path):
    cycles = [Cycle("idle"), Cycle("write", 3, 0x1234), Cycle("read", 3, 0x1234),
              Cycle("read", 3, 0x1234, tsel=True), Cycle("idle", tsel=True), Cycle("read", 3, 0x1234, tsel=True)]
    figures = model.run_model(tmp_path, typical(), VDD, cycles)
    log = (tmp_path / "model_access.log").read_text()
    assert figures["model_errors"] == 0
    assert "read of word 3 with TSEL 1 gave xxxx" in log

    # the unknown read and the idle cycle that holds its Q; the read after the idle edge is right
    assert figures["model_errors_chain"] == 2
    assert log.count("error:") == 2


def test_wire_loads_refuse_a_schematic_array():
    schematic = ".subckt sonde_array rbl0 ref0 rwl10 wwl10 vss\nX1 rbl0 rwl10 x vss sg13_lv_nmos w=0.3u l=0.13u\n.ends\n"
    with pytest.raises(model.NetlistError):
        model.wire_loads(schematic)


def test_generated_decks_match_their_generator():
    assert model.TIMING_DECK.read_text() == model.timing_deck()
    assert model.COLUMN_DECK.read_text() == model.column_deck()
    assert model.ACCESS_STIMULUS.read_text() == stimulus(model.access_cycles(), "sonde/model.py access-stimulus")


def test_access_deck_runs_the_access_cycles():
    deck = model.access_deck_text(Path("/corner/header.spice"), Path("/corner/cells.spice"))
    lines = deck.splitlines()
    assert lines[0] == model.ACCESS_DECK.read_text().splitlines()[0]
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert f'.include "{model.ACCESS_STIMULUS}"' in lines
    assert not any(line.startswith(".include") and line.endswith('/access_stimulus.sp"') for line in lines)
    assert f'.include "{model.BENCHES / "initial_state.sp"}"' in lines
    assert [line for line in lines if line.startswith(".tran")] == [".tran 20p 130n 0 1n"]
    assert ".subckt sonde_ram" in deck.lower()


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".include access_stimulus.sp\n", ""),
    lambda text: text.replace(".include access_stimulus.sp\n", ".include access_stimulus.sp\n" * 2),
    lambda text: text.replace(".tran 20p 230n 0 1n\n", ""),
    lambda text: text.replace(".tran 20p 230n 0 1n\n", ".tran 20p 230n 0 1n\n" * 2),
    lambda text: text.replace(".tran 20p 230n 0 1n\n", ".tran 20p\n"),
])
def test_access_deck_refuses_a_deck_it_cannot_set(garble):
    text = model.ACCESS_DECK.read_text()
    assert ".include access_stimulus.sp\n" in text and ".tran 20p 230n 0 1n\n" in text
    with pytest.raises(SimulationError):
        model.access_deck_text(Path("header.spice"), Path("cells.spice"), garble(text))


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


@pytest.mark.parametrize("t_sae, fall", [(1.5, 250.0), (2.0, 500.0), (0.9, 0.0), (9.0, VDD * 1e3)])
def test_bitline_fall_by_the_discharge_equation(t_sae, fall):
    print(f"20 uA into 40 fF from RWL at 1 ns, SAE at {t_sae} ns: {fall} mV, clipped at 0 and VDD")
    assert model.bitline_fall_mv(t_sae, 1.0, 20.0, 40.0, VDD) == pytest.approx(fall)


def test_bitline_fall_refuses_a_garbled_parameter():
    print("a NaN SAE time or a zero C_RBL raises")
    with pytest.raises(ValueError):
        model.bitline_fall_mv(math.nan, 1.0, 20.0, 40.0, VDD)
    with pytest.raises(ValueError):
        model.bitline_fall_mv(1.5, 1.0, 20.0, 0.0, VDD)
