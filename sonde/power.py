"""Active power run"""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from sonde.sequence import (BITS, OUTPUTS, WORDLINES, Cycle, bits_ok, check_span, edge_ns, load_waves, stimulus,
                            wordline_faults)

PAIRS = 10
WAVE_FILE = "power.dat"
SUPPLIES = ["i_vdd", "i_vref"]

# The sense reference sits this far below VDD
VREF_DROP_V = 0.12


def data_words(count, seed=0xACE1):
    """Fixed 16-bit Galois LFSR words, so every write changes about half the bits."""
    state = seed
    for _ in range(count):
        for _ in range(16):
            state = (state >> 1) ^ (0xB400 if state & 1 else 0)
        yield state


def power_sequence():
    cycles = [Cycle("idle")]
    for address, word in enumerate(data_words(PAIRS)):
        cycles.append(Cycle("write", address, word))
        cycles.append(Cycle("read", address, word))
    cycles.append(Cycle("idle"))
    return cycles


def window_ns():
    """The measured cycles, from the first write edge to the edge after the last read."""
    cycles = power_sequence()
    return edge_ns(1), edge_ns(len(cycles) - 1)


def average(time, wave, start_ns, stop_ns):
    """Time average of a wave sampled at uneven steps, over a window inside the run."""
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start_ns} to {stop_ns} ns lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave)
    return float(trapezoid(values, points) / (stop - start))


def active_power_w(time, waves, vdd, start_ns, stop_ns):
    """Power delivered by the macro supply and the sense reference source.

    ngspice gives a source's current flowing into its positive terminal, so a source that
    delivers power has a negative current.
    """
    from_vdd = -average(time, waves["i_vdd"], start_ns, stop_ns) * vdd
    from_vref = -average(time, waves["i_vref"], start_ns, stop_ns) * (vdd - VREF_DROP_V)
    return from_vdd, from_vref


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = power_sequence()
    print(f"power: reading {folder / WAVE_FILE}")
    time, waves = load_waves(folder / WAVE_FILE, OUTPUTS + WORDLINES + SUPPLIES)
    check_span(time, cycles)

    # check the run did its job
    faults, largest = wordline_faults(time, waves, cycles, vdd)
    print(f"largest_unselected_wordline_v = {largest:.4f}")
    reads = sum(cycle.operation == "read" for cycle in cycles)
    correct = bits_ok(time, waves, cycles, vdd)
    print(f"power: {correct} of {reads * BITS} read bits correct")
    if faults or correct != reads * BITS:
        for fault in faults[:20]:
            print(f"  {fault}")
        print("power: the macro did not write and read correctly, so no power is given")
        return 1

    # average the supplies
    start, stop = window_ns()
    from_vdd, from_vref = active_power_w(time, waves, vdd, start, stop)
    print(f"power: {from_vdd * 1e6:.3f} uW from VDD and {from_vref * 1e6:.3f} uW from VREF, "
          f"{start:g} to {stop:g} ns")
    print(f"p_active_uw = {(from_vdd + from_vref) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["stimulus"]:
        sys.stdout.write(stimulus(power_sequence(), "sonde/power.py"))
        sys.exit(0)
    if sys.argv[1:] == ["window"]:
        print(*window_ns())
        sys.exit(0)
    sys.exit(main())
