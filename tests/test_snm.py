"""Butterfly SNM extractor tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from sonde import snm
from sonde.snm import butterfly, hold_snm, read_sweep

CASES = Path(__file__).parent / "cases"
VDDA = 0.6


def first_inverter(x):
    # QB falls from VDDA to 0 as Q runs 0.24 to 0.30 V
    return np.interp(x, [0, 0.24, 0.30, VDDA], [VDDA, VDDA, 0, 0])


def second_inverter(y):
    # Q falls from VDDA to 0 as QB runs 0.30 to 0.36 V
    return np.interp(y, [0, 0.30, 0.36, VDDA], [VDDA, VDDA, 0, 0])


def sweep(step=1e-3):
    return np.linspace(0, VDDA, int(round(VDDA / step)) + 1)


# Piecewise-linear butterfly: the square [0, 0.24] x [0.36, 0.6] fills the Q=0 lobe and
# [0.30, 0.6] x [0, 0.30] the Q=1 lobe.
def test_known_squares():
    print("piecewise-linear butterfly, lobes 240 and 300 mV")
    x = sweep()
    lobes = butterfly(x, first_inverter(x), x, second_inverter(x))
    assert lobes.lobe_q0 == pytest.approx(0.24, abs=1e-6)
    assert lobes.lobe_q1 == pytest.approx(0.30, abs=1e-6)
    assert lobes.worst == pytest.approx(0.24, abs=1e-6)


def test_unequal_lobes_both_orders():
    print("inverters swapped, worst lobe must stay 240 mV")
    x = sweep()
    forward = butterfly(x, first_inverter(x), x, second_inverter(x))
    swapped = butterfly(x, second_inverter(x), x, first_inverter(x))
    assert swapped.lobe_q0 == pytest.approx(forward.lobe_q1, abs=1e-6)
    assert swapped.lobe_q1 == pytest.approx(forward.lobe_q0, abs=1e-6)
    assert hold_snm(x, first_inverter(x), x, second_inverter(x)) == pytest.approx(0.24, abs=1e-6)
    assert hold_snm(x, second_inverter(x), x, first_inverter(x)) == pytest.approx(0.24, abs=1e-6)


def test_grid_off_the_breakpoints():
    print("sweep step 0.7 mV, misses every breakpoint")
    x = np.arange(0, VDDA + 1e-12, 0.7e-3)
    x[-1] = VDDA
    lobes = butterfly(x, first_inverter(x), x, second_inverter(x))
    assert lobes.lobe_q0 == pytest.approx(0.24, abs=1e-3)
    assert lobes.lobe_q1 == pytest.approx(0.30, abs=1e-3)


def test_unity_gain_has_no_margin():
    print("unity-gain inverters, both lobes closed")
    x = sweep()
    lobes = butterfly(x, VDDA - x, x, VDDA - x)
    assert lobes.lobe_q0 == pytest.approx(0, abs=1e-9)
    assert lobes.lobe_q1 == pytest.approx(0, abs=1e-9)


def test_bad_arrays_raise():
    print("non-finite, short, unsorted and rising curves")
    x = sweep()
    good = first_inverter(x)
    with pytest.raises(ValueError):
        butterfly(x, np.where(x > 0.3, np.nan, good), x, second_inverter(x))
    with pytest.raises(ValueError):
        butterfly(x[:2], good[:2], x, second_inverter(x))
    with pytest.raises(ValueError):
        butterfly(x[::-1], good, x, second_inverter(x))
    with pytest.raises(ValueError):
        butterfly(x, 3 * x, x, second_inverter(x))


def test_read_good_file():
    print("reading", "snm_sweep_good.txt")
    forced, response = read_sweep(CASES / "snm_sweep_good.txt", VDDA)
    assert len(forced) == 601
    assert hold_snm(forced, response, forced, second_inverter(forced)) == pytest.approx(0.24, abs=1e-6)


@pytest.mark.parametrize("name", [
    "snm_sweep_truncated.txt",
    "snm_sweep_cut_line.txt",
    "snm_sweep_garbled.txt",
    "snm_sweep_text.txt",
    "no_such_file.txt",
])
def test_bad_file_raises(name):
    print("reading", name)
    with pytest.raises((ValueError, OSError)):
        read_sweep(CASES / name, VDDA)


def test_wrong_supply_raises():
    print("good file read against a 0.5 V sweep")
    with pytest.raises(ValueError):
        read_sweep(CASES / "snm_sweep_good.txt", 0.5)


def test_main_reports_figure(tmp_path, monkeypatch, capsys):
    # Twin inverters: the square runs from (0, 0.30) to 2.7/11 V along the steep edge.
    print("post script on two good sweeps of the same inverter")
    for name in (snm.FORCED_Q_FILE, snm.FORCED_QB_FILE):
        shutil.copy(CASES / "snm_sweep_good.txt", tmp_path / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VARRAY", "0.6")
    assert snm.main() == 0
    assert "hold_snm_mv = 245.455" in capsys.readouterr().out


@pytest.mark.parametrize("forced_qb_case", [None, "snm_sweep_truncated.txt", "snm_sweep_garbled.txt"])
def test_main_fails_on_bad_files(tmp_path, monkeypatch, capsys, forced_qb_case):
    print("post script with the forced-QB sweep", forced_qb_case or "missing")
    shutil.copy(CASES / "snm_sweep_good.txt", tmp_path / snm.FORCED_Q_FILE)
    if forced_qb_case:
        shutil.copy(CASES / forced_qb_case, tmp_path / snm.FORCED_QB_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VARRAY", "0.6")
    assert snm.main() != 0
    assert "hold_snm_mv" not in capsys.readouterr().out
