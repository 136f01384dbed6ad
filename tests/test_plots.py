"""Datasheet plot tests."""

import importlib.util
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from test_snm import first_inverter, second_inverter, sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

PLOTS = ["access_temperature.png", "retention_supply.png", "hold_butterfly.png", "latch_noise.png", "sa_offset.png",
         "sense_fall.png"]


@pytest.fixture
def run(tmp_path):
    # Lay out a small run: committed values and logs, the sweep and spectrum cases of the
    # SNM and PSD tests in the folders of the hold and noise runs
    folder = tmp_path / "signoff"
    shutil.copytree(CASES / "plots_run", folder)
    hold = plots.hold_folder(folder)
    hold.mkdir(parents=True)
    for name in (plots.snm.FORCED_Q_FILE, plots.snm.FORCED_QB_FILE):
        shutil.copy(CASES / "snm_sweep_good.txt", hold / name)
    noise = plots.spec_folder(folder) / "latch_noise" / "tt_temp_85_varray_0.6"
    noise.mkdir(parents=True)
    for name, _ in plots.NOISE_STATES:
        shutil.copy(CASES / "psd_first_order.txt", noise / name)
    return folder


def fails(run, capsys, tmp_path):
    status = plots.main([str(run), "--out", str(tmp_path)])
    error = capsys.readouterr().err
    assert status != 0
    assert not any((tmp_path / name).exists() for name in PLOTS)
    return error


def test_access_times_read_exactly(run):
    print("access times by corner and temperature")
    times = plots.access_times(run)
    assert times["ss"][85.0] == 3.3209
    assert times["ss"][-40.0] == 2.8861
    assert times["ff"][-40.0] == 1.9455


def test_retention_supplies_read_exactly(run):
    print("VDDA by corner and supply")
    supplies = plots.retention_supplies(run)
    assert supplies["ff"][1.08] == 0.6448
    assert supplies["ff"][1.32] == 0.7734
    assert supplies["ss"][1.32] == 0.9678


def test_offset_samples_read_exactly(run):
    print("offset sigma from values.csv and samples from the logs")
    offsets = plots.offset_samples(run)
    sigma, samples = offsets["ff"]
    assert sigma == 6.5
    assert list(samples) == [6.5, -6.5]
    assert list(offsets["fs"][1]) == [0.5, -0.5]


def test_sense_falls_read_exactly(run):
    print("fall at SAE from the replica bench, the whole macro and the model logs")
    falls = plots.sense_falls(run)
    bench, macro, model = falls["sf"]
    assert bench == 362.6
    assert macro == {-40.0: 350.5, 85.0: 390.0}
    assert model == {"replica": 360.0, "chain": 330.0}
    assert falls["ss"][2]["chain"] == 290.5


def test_known_squares_both_orders():
    print("piecewise-linear butterfly, squares of 240 and 300 mV, inverters in both orders")
    x = sweep()
    forward = plots.largest_squares(x, first_inverter(x), x, second_inverter(x))
    assert forward[0] == pytest.approx((0.0, 0.36, 0.24), abs=1e-9)
    assert forward[1] == pytest.approx((0.30, 0.0, 0.30), abs=1e-9)
    swapped = plots.largest_squares(x, second_inverter(x), x, first_inverter(x))
    assert swapped[0] == pytest.approx((0.0, 0.30, 0.30), abs=1e-9)
    assert swapped[1] == pytest.approx((0.36, 0.0, 0.24), abs=1e-9)


def test_butterfly_of_run(run):
    print("butterfly of twin inverters from the hold run folder")
    _, curves, lobes, squares = plots.hold_butterfly(run)
    forced_q, qb_of_q, forced_qb, q_of_qb = curves
    assert lobes.lobe_q0 == pytest.approx(0.245455, abs=1e-6)
    assert [side for _, _, side in squares] == pytest.approx([lobes.lobe_q0, lobes.lobe_q1], abs=1e-9)

    # Q=0 square: lower-left corner on the forced-QB curve, upper-right on the forced-Q curve
    x, y, side = squares[0]
    assert np.interp(y, forced_qb, q_of_qb) == pytest.approx(x, abs=1e-6)
    assert np.interp(x + side, forced_q, qb_of_q) == pytest.approx(y + side, abs=1e-6)


def test_noise_spectra_of_run(run):
    print("first-order spectra in the latch noise run folder")
    _, spectra = plots.noise_spectra(run)
    assert len(spectra) == 2
    expected = np.sqrt(np.pi / 2 * 1e-16 * 1e6)
    assert [rms for *_, rms in spectra] == pytest.approx([expected, expected], rel=0.01)


@pytest.mark.parametrize("missing", [
    "sonde_ram/spec/values.csv",
    "sonde_ram/spec/sa_offset/ff_sample_2/command.log",
    "sonde_ram/spec/model/sf/command.log",
    "sonde_ram/spec/hold_snm/tt_temp_85_varray_0.6_sample_1/hold_snm_forced_qb.txt",
    "sonde_ram/spec/latch_noise/tt_temp_85_varray_0.6/latch_noise_input_vdda_psd.txt",
])
def test_missing_file_fails(run, capsys, tmp_path, missing):
    print("run without", missing)
    (run / missing).unlink()
    assert str(run / missing) in fails(run, capsys, tmp_path)


@pytest.mark.parametrize("case, target, place", [
    ("plots_values_garbled.csv", "sonde_ram/spec/values.csv", "values.csv:6"),
    ("plots_offset_garbled.log", "sonde_ram/spec/sa_offset/ff_sample_2/command.log", "command.log:3"),
    ("snm_sweep_truncated.txt", "sonde_ram/spec/hold_snm/tt_temp_85_varray_0.6_sample_1/hold_snm_forced_q.txt",
     "hold_snm_forced_q.txt"),
    ("psd_garbled.txt", "sonde_ram/spec/latch_noise/tt_temp_85_varray_0.6/latch_noise_input_vss_psd.txt",
     "latch_noise_input_vss_psd.txt"),
])
def test_garbled_file_fails(run, capsys, tmp_path, case, target, place):
    print(f"run with {case} as {target}")
    shutil.copy(CASES / case, run / target)
    assert place in fails(run, capsys, tmp_path)


def test_missing_value_fails(run, capsys, tmp_path):
    print("values.csv without the ss, 85 C access time")
    path = run / "sonde_ram/spec/values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("read_access,ss temp=85")]
    path.write_text("\n".join(lines) + "\n")
    assert "no read_access value at ss temp=85 vdd=1.08" in fails(run, capsys, tmp_path)


def test_repeated_value_fails(run, capsys, tmp_path):
    print("values.csv with the ff, 1.08 V retention supply twice")
    path = run / "sonde_ram/spec/values.csv"
    path.write_text(path.read_text() + "retention_supply,ff vdd=1.08,0.7,V,schematic\n")
    assert "2 retention_supply values at ff vdd=1.08" in fails(run, capsys, tmp_path)


def test_draws_every_plot(run, tmp_path):
    # Needs matplotlib, which CI installs; a missing module fails here rather than skipping
    print("drawing the plots of the small run")
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(run), "--out", str(out)]) == 0
    for name in PLOTS:
        data = (out / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", data[16:24]) == (600, 400)
        assert len(data) < 100_000
