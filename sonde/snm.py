"""Butterfly static noise margin."""

import os
import sys
from dataclasses import dataclass

import numpy as np

FORCED_Q_FILE = "hold_snm_forced_q.txt"
FORCED_QB_FILE = "hold_snm_forced_qb.txt"

# Sweep step of the hold deck, and the slack allowed on its end points.
SWEEP_STEP_V = 1e-3
SWEEP_TOLERANCE_V = 1e-6


@dataclass
class Butterfly:
    lobe_q0: float
    lobe_q1: float

    @property
    def worst(self):
        return min(self.lobe_q0, self.lobe_q1)


def _check_curve(name, forced, response):
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if forced.ndim != 1 or forced.shape != response.shape:
        raise ValueError(f"{name}: forced and response must be 1-D arrays of the same length")
    if forced.size < 3:
        raise ValueError(f"{name}: {forced.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise ValueError(f"{name}: non-finite value")
    if np.any(np.diff(forced) <= 0):
        raise ValueError(f"{name}: forced node is not strictly increasing")
    return forced, response


def butterfly(forced_q, qb_of_q, forced_qb, q_of_qb):
    """Return both lobes of the butterfly, in V, from two transfer curves.

    The first curve is QB against a forced Q, the second Q against a forced QB. Lobe q0 holds
    the state Q low, QB high. A lobe that has closed reads 0.
    """
    forced_q, qb_of_q = _check_curve("forced-Q curve", forced_q, qb_of_q)
    forced_qb, q_of_qb = _check_curve("forced-QB curve", forced_qb, q_of_qb)

    # Rotate by 45 degrees: u runs along the square's diagonal, v across it. An axis-aligned
    # square fits a lobe exactly when its diagonal joins the two curves along a line of
    # constant u, so its side is the v gap over 2 in these units.
    u_first = forced_q - qb_of_q
    v_first = forced_q + qb_of_q
    u_second = (q_of_qb - forced_qb)[::-1]
    v_second = (q_of_qb + forced_qb)[::-1]
    if np.any(np.diff(u_first) <= 0) or np.any(np.diff(u_second) <= 0):
        raise ValueError("a transfer curve rises faster than its input, not an inverter")

    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if not low < high:
        raise ValueError("the two curves share no diagonal")

    # Evaluate on every breakpoint of both curves, so piecewise-linear data are exact.
    u = np.union1d(u_first, u_second)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_first, v_first) - np.interp(u, u_second, v_second)

    return Butterfly(
        lobe_q0=max(0.0, float(np.max(gap)) / 2),
        lobe_q1=max(0.0, float(-np.min(gap)) / 2),
    )


def hold_snm(forced_q, qb_of_q, forced_qb, q_of_qb):
    """Return the worst lobe of the butterfly, in V."""
    return butterfly(forced_q, qb_of_q, forced_qb, q_of_qb).worst


def read_sweep(path, end_v=None):
    """Read a wrdata sweep with columns sweep, forced node, sweep, response.

    Returns (forced node, response). With end_v the sweep must run from 0 to end_v in steps of
    the hold deck, so a truncated file raises.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected 4 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    sweep, forced, sweep_again, response = data.T
    if not np.array_equal(sweep, sweep_again):
        raise ValueError(f"{path}: the two sweep columns differ")

    if end_v is not None:
        expected = int(round(end_v / SWEEP_STEP_V)) + 1
        if len(sweep) != expected:
            raise ValueError(f"{path}: {len(sweep)} points, expected {expected} up to {end_v} V")
        if abs(sweep[0]) > SWEEP_TOLERANCE_V or abs(sweep[-1] - end_v) > SWEEP_TOLERANCE_V:
            raise ValueError(f"{path}: sweep runs {sweep[0]} to {sweep[-1]} V, not 0 to {end_v} V")

        # Check the forcing took hold and the response spans the rails, because a source that
        # stayed connected leaves a flat curve.
        if np.max(np.abs(forced - sweep)) > 0.05 * end_v:
            raise ValueError(f"{path}: the forced node does not follow its source")
        if response[0] < 0.9 * end_v or response[-1] > 0.1 * end_v:
            raise ValueError(f"{path}: the response runs {response[0]:.4g} to {response[-1]:.4g} V, "
                             f"not rail to rail")
    return forced, response


def main():
    # read the run folder and supply
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        end_v = float(os.environ["SIGNOFF_VARRAY"])
    except (KeyError, ValueError):
        print("SIGNOFF_VARRAY is missing or not a number", file=sys.stderr)
        return 2

    # extract the butterfly
    try:
        forced_q, qb_of_q = read_sweep(os.path.join(folder, FORCED_Q_FILE), end_v)
        forced_qb, q_of_qb = read_sweep(os.path.join(folder, FORCED_QB_FILE), end_v)
        lobes = butterfly(forced_q, qb_of_q, forced_qb, q_of_qb)
    except (OSError, ValueError) as error:
        print(f"hold SNM not measured: {error}", file=sys.stderr)
        return 1

    # report
    print(f"VDDA {end_v:g} V, lobe Q=0 {lobes.lobe_q0 * 1e3:.2f} mV, lobe Q=1 {lobes.lobe_q1 * 1e3:.2f} mV")
    print(f"hold_snm_mv = {lobes.worst * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
