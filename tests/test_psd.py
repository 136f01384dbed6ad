"""Noise integration tests."""

from pathlib import Path

import numpy as np
import pytest

from sonde import latch_noise
from sonde.latch_noise import noise_ratio
from sonde.psd import integrate_psd, read_spectrum, rms_voltage

CASES = Path(__file__).parent / "cases"
WHITE = 1e-16
POLE_HZ = 1e6


def first_order(frequency):
    return WHITE / (1 + (frequency / POLE_HZ) ** 2)


def test_first_order_rms():
    print("first-order PSD, pole at 1 MHz, 20 points a decade")
    frequency = np.logspace(0, 11, 221)
    expected = np.sqrt(np.pi / 2 * WHITE * POLE_HZ)
    assert rms_voltage(frequency, first_order(frequency)) == pytest.approx(expected, rel=0.01)


def test_first_order_coarse_and_wide_grid():
    print("first-order PSD, 5 points a decade, grid wider than the band")
    frequency = np.logspace(-2, 12, 71)
    expected = np.sqrt(np.pi / 2 * WHITE * POLE_HZ)
    assert rms_voltage(frequency, first_order(frequency)) == pytest.approx(expected, rel=0.01)


def test_white_band():
    print("white PSD, 1 Hz to 100 GHz")
    frequency = np.logspace(0, 11, 45)
    assert integrate_psd(frequency, np.full(frequency.size, 2e-20)) == pytest.approx(2e-20 * (1e11 - 1), rel=1e-9)


def test_first_order_file():
    print("reading psd_first_order.txt")
    frequency, psd = read_spectrum(CASES / "psd_first_order.txt")
    expected = np.sqrt(np.pi / 2 * WHITE * POLE_HZ)
    assert rms_voltage(frequency, psd) == pytest.approx(expected, rel=0.01)


def test_short_band_raises():
    print("grids that stop short of either band edge")
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(ValueError):
        rms_voltage(frequency, first_order(frequency))
    frequency = np.logspace(1, 11, 201)
    with pytest.raises(ValueError):
        rms_voltage(frequency, first_order(frequency))


def test_bad_arrays_raise():
    print("non-finite, negative, unsorted and single-point spectra")
    frequency = np.logspace(0, 11, 221)
    psd = first_order(frequency)
    for bad in (np.where(frequency > 1e5, np.inf, psd), -psd):
        with pytest.raises(ValueError):
            rms_voltage(frequency, bad)
    with pytest.raises(ValueError):
        rms_voltage(frequency[::-1], psd)
    with pytest.raises(ValueError):
        rms_voltage(frequency[:1], psd[:1])


@pytest.mark.parametrize("name", [
    "psd_truncated.txt",
    "psd_garbled.txt",
    "psd_nonmonotonic.txt",
    "no_such_file.txt",
])
def test_bad_file_raises(name):
    print("reading", name)
    with pytest.raises((ValueError, OSError)):
        frequency, psd = read_spectrum(CASES / name)
        rms_voltage(frequency, psd)


def test_ratio_takes_larger_noise_both_orders():
    print("SNM over the larger of two unequal RMS values, both orders")
    assert noise_ratio(0.2, [1e-3, 4e-3]) == pytest.approx(50)
    assert noise_ratio(0.2, [4e-3, 1e-3]) == pytest.approx(50)


def test_ratio_rejects_bad_values():
    print("zero, non-finite and missing noise")
    for values in ([0.0, 1e-3], [np.nan, 1e-3], []):
        with pytest.raises(ValueError):
            noise_ratio(0.2, values)


def test_latch_noise_fails_without_netlist(tmp_path, monkeypatch, capsys):
    print("latch noise command with a missing netlist")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VARRAY", "0.6")
    assert latch_noise.main() != 0
    assert "snm_to_noise" not in capsys.readouterr().out
