"""Read access time and sense margin"""

import os
import sys
from pathlib import Path

from sonde.sequence import (BITS, CYCLE_NS, OUTPUTS, WORDLINES, Cycle, bits_ok, check_span, crossing_ns, edge_ns,
                            load_waves, sample, stimulus, wordline_faults)

WAVE_FILE = "access.dat"
COLUMNS = BITS
TIMING = ["clk", "sae"]
BITLINES = [f"rbl{c}" for c in range(COLUMNS)] + [f"ref{c}" for c in range(COLUMNS)]
WAVE_NAMES = OUTPUTS + WORDLINES + TIMING + BITLINES

ONES = 0xFFFF
ZEROS = 0x0000
FIRST_ROW = 5
SECOND_ROW = 10
OTHER_ROWS = (12, 13)

# RBL must lie this far beyond REF when SAE rises: six times the specification's limit on the
# sense amplifier offset sigma (10 mV) plus the design's bound on its mean offset (15 mV).
REQUIRED_MARGIN_MV = 6 * 10.0 + 15.0

# The input difference is read this long before SAE crosses VDD/2
SENSE_LEAD_NS = 0.02


def access_sequence():
    """Reads of 1 after 0 and 0 after 1 on every bit from two rows, and a 1 read right after
    writes of both data to other rows of the same columns."""
    return [
        Cycle("idle"),
        Cycle("write", FIRST_ROW, ONES),
        Cycle("write", SECOND_ROW, ZEROS),
        Cycle("read", SECOND_ROW, ZEROS),
        Cycle("write", OTHER_ROWS[0], ZEROS),
        Cycle("read", FIRST_ROW, ONES),
        Cycle("read", SECOND_ROW, ZEROS),
        Cycle("write", OTHER_ROWS[1], ONES),
        Cycle("read", FIRST_ROW, ONES),
        Cycle("read", SECOND_ROW, ZEROS),
        Cycle("idle"),
    ]


def timed_reads(cycles):
    """Reads whose Q must change from the read before."""
    previous = None
    for index, cycle in enumerate(cycles):
        if cycle.operation != "read":
            continue
        if previous is not None and previous.data != cycle.data:
            yield index, cycle, previous
        previous = cycle


def access_times_ns(time, waves, cycles, vdd):
    times = []
    for index, cycle, previous in timed_reads(cycles):
        start = edge_ns(index) - 1.0
        stop = edge_ns(index) + CYCLE_NS / 2
        clock = crossing_ns(time, waves["clk"], vdd / 2, start, stop, rising=True)
        last = clock
        for bit in range(BITS):
            old, new = previous.data >> bit & 1, cycle.data >> bit & 1
            if old == new:
                continue
            last = max(last, crossing_ns(time, waves[f"q{bit}"], vdd / 2, clock, stop, rising=bool(new)))
        times.append(last - clock)
    return times


def sense_times_ns(time, waves, cycles, vdd):
    """For each read, (cycle index, the time just before SAE rises)."""
    for index, cycle in enumerate(cycles):
        if cycle.operation == "read":
            sense = crossing_ns(time, waves["sae"], vdd / 2, edge_ns(index), edge_ns(index) + CYCLE_NS / 2, rising=True)
            yield index, sense - SENSE_LEAD_NS


def sense_margins_mv(time, waves, cycles, vdd):
    """RBL beyond REF just before SAE, signed so that a positive margin senses the right value."""
    margins = []
    for index, at in sense_times_ns(time, waves, cycles, vdd):
        for column in range(COLUMNS):
            difference = sample(time, waves[f"rbl{column}"], at) - sample(time, waves[f"ref{column}"], at)
            expected = cycles[index].data >> column & 1
            margins.append(1e3 * (difference if expected else -difference))
    return margins


def droops_after_write_mv(time, waves, cycles, vdd):
    """How far RBL has fallen below VDD at SAE in reads of a 1 right after a write, each column."""
    droops = []
    for index, at in sense_times_ns(time, waves, cycles, vdd):
        if index == 0 or cycles[index - 1].operation != "write":
            continue
        for column in range(COLUMNS):
            if cycles[index].data >> column & 1:
                droops.append(1e3 * (vdd - sample(time, waves[f"rbl{column}"], at)))
    if not droops:
        raise ValueError("the sequence has no read of a 1 right after a write")
    return droops


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = access_sequence()
    print(f"access: reading {folder / WAVE_FILE}")
    time, waves = load_waves(folder / WAVE_FILE, WAVE_NAMES)
    check_span(time, cycles)

    faults, largest = wordline_faults(time, waves, cycles, vdd)
    print(f"largest_unselected_wordline_v = {largest:.4f}")
    if faults:
        print(f"access: {len(faults)} wordline faults, so no access time is given")
        for fault in faults[:20]:
            print(f"  {fault}")
        return 1

    reads = sum(cycle.operation == "read" for cycle in cycles)
    correct = bits_ok(time, waves, cycles, vdd)
    print(f"access: {correct} of {reads * BITS} read bits correct")
    if correct != reads * BITS:
        print("access: a read failed, so no access time is given")
        return 1

    margins = sense_margins_mv(time, waves, cycles, vdd)
    required = REQUIRED_MARGIN_MV
    print(f"sense_margin_mv = {min(margins):.2f}")
    print(f"rbl_droop_mv = {max(droops_after_write_mv(time, waves, cycles, vdd)):.2f}")
    print(f"access: RBL must lie {required:.2f} mV beyond REF at SAE (mean offset bound plus 6 sigma limit)")
    if min(margins) <= required:
        print("access: the input difference at SAE does not cover the sense amplifier offset, so no access time is given")
        return 1

    times = access_times_ns(time, waves, cycles, vdd)
    print(f"access: {len(times)} timed reads, " + ", ".join(f"{value:.3f}" for value in times) + " ns")
    print(f"t_access_ns = {max(times):.4f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["stimulus"]:
        sys.stdout.write(stimulus(access_sequence(), "sonde/access.py"))
        sys.exit(0)
    sys.exit(main())
