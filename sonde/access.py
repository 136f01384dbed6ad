"""Read access time and sense margin"""

import os
import sys
from pathlib import Path

from sonde.sequence import (BITS, CYCLE_NS, OUTPUTS, WORDLINES, Cycle, bits_ok, check_span, crossing_ns, edge_ns,
                            load_waves, sample, stimulus, wordline_faults)

WAVE_FILE = "access.dat"
MODES_WAVE_FILE = "access_modes.dat"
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


def modes_sequence():
    """Reads of 1 after 0 and 0 after 1 on every bit in the replica mode, TSEL raised in an idle
    cycle, and the same reads in the delay-chain mode."""
    replica = [
        Cycle("idle"),
        Cycle("write", FIRST_ROW, ONES),
        Cycle("write", SECOND_ROW, ZEROS),
        Cycle("read", SECOND_ROW, ZEROS),
        Cycle("read", FIRST_ROW, ONES),
        Cycle("read", SECOND_ROW, ZEROS),
    ]
    chain = [
        Cycle("idle", tsel=True),
        Cycle("read", FIRST_ROW, ONES, tsel=True),
        Cycle("read", SECOND_ROW, ZEROS, tsel=True),
        Cycle("idle", tsel=True),
    ]
    return replica + chain


def timed_reads(cycles):
    """Reads whose Q must change from the read before."""
    previous = None
    for index, cycle in enumerate(cycles):
        if cycle.operation != "read":
            continue
        if previous is not None and previous.data != cycle.data:
            yield index, cycle, previous
        previous = cycle


def access_times_ns(time, waves, cycles, vdd, chain=None):
    """Access time of each read whose Q changes, of the given mode's reads if chain is given."""
    times = []
    for index, cycle, previous in timed_reads(cycles):
        if chain is not None and cycle.tsel != chain:
            continue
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


def sense_times_ns(time, waves, cycles, vdd, chain=None):
    """For each read, of the given mode's reads if chain is given, (cycle index, the time just
    before SAE rises)."""
    for index, cycle in enumerate(cycles):
        if cycle.operation == "read" and (chain is None or cycle.tsel == chain):
            sense = crossing_ns(time, waves["sae"], vdd / 2, edge_ns(index), edge_ns(index) + CYCLE_NS / 2, rising=True)
            yield index, sense - SENSE_LEAD_NS


def sense_margins_mv(time, waves, cycles, vdd, chain=None):
    """RBL beyond REF just before SAE, signed so that a positive margin senses the right value."""
    margins = []
    for index, at in sense_times_ns(time, waves, cycles, vdd, chain):
        for column in range(COLUMNS):
            difference = sample(time, waves[f"rbl{column}"], at) - sample(time, waves[f"ref{column}"], at)
            expected = cycles[index].data >> column & 1
            margins.append(1e3 * (difference if expected else -difference))
    return margins


def falls_mv(time, waves, cycles, vdd, chain=None):
    """How far each RBL that reads 0 has fallen below VDD just before SAE."""
    falls = []
    for index, at in sense_times_ns(time, waves, cycles, vdd, chain):
        for column in range(COLUMNS):
            if not cycles[index].data >> column & 1:
                falls.append(1e3 * (vdd - sample(time, waves[f"rbl{column}"], at)))
    if not falls:
        raise ValueError("the sequence reads no 0")
    return falls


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


def checked_waves(folder, name, cycles, vdd):
    """Waves of a run whose wordlines and reads are all right, or None after printing why not."""
    print(f"access: reading {folder / name}")
    time, waves = load_waves(folder / name, WAVE_NAMES)
    check_span(time, cycles)

    faults, largest = wordline_faults(time, waves, cycles, vdd)
    print(f"largest_unselected_wordline_v = {largest:.4f}")
    if faults:
        print(f"access: {len(faults)} wordline faults, so no access time is given")
        for fault in faults[:20]:
            print(f"  {fault}")
        return None

    reads = sum(cycle.operation == "read" for cycle in cycles)
    correct = bits_ok(time, waves, cycles, vdd)
    print(f"access: {correct} of {reads * BITS} read bits correct")
    print(f"bits_ok = {correct}")
    if correct != reads * BITS:
        print("access: a read failed, so no access time is given")
        return None
    return time, waves


def covered(margins, label):
    print(f"access: RBL must lie {REQUIRED_MARGIN_MV:.2f} mV beyond REF at SAE (mean offset bound plus 6 sigma limit)")
    if min(margins) <= REQUIRED_MARGIN_MV:
        print(f"access: the input difference at SAE{label} does not cover the sense amplifier offset, "
              "so no access time is given")
        return False
    return True


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = access_sequence()
    checked = checked_waves(folder, WAVE_FILE, cycles, vdd)
    if checked is None:
        return 1
    time, waves = checked

    margins = sense_margins_mv(time, waves, cycles, vdd)
    print(f"sense_margin_mv = {min(margins):.2f}")
    print(f"rbl_fall_mv = {min(falls_mv(time, waves, cycles, vdd)):.2f}")
    print(f"rbl_droop_mv = {max(droops_after_write_mv(time, waves, cycles, vdd)):.2f}")
    if not covered(margins, ""):
        return 1

    times = access_times_ns(time, waves, cycles, vdd)
    print(f"access: {len(times)} timed reads, " + ", ".join(f"{value:.3f}" for value in times) + " ns")
    print(f"t_access_ns = {max(times):.4f}")
    return 0


def main_modes():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = modes_sequence()
    checked = checked_waves(folder, MODES_WAVE_FILE, cycles, vdd)
    if checked is None:
        return 1
    time, waves = checked

    # Judge each mode on its own reads
    access = {}
    for name, chain in (("replica", False), ("chain", True)):
        margins = sense_margins_mv(time, waves, cycles, vdd, chain)
        print(f"sense_margin_{name}_mv = {min(margins):.2f}")
        print(f"rbl_fall_{name}_mv = {min(falls_mv(time, waves, cycles, vdd, chain)):.2f}")
        if not covered(margins, f" in the {name} mode"):
            return 1
        times = access_times_ns(time, waves, cycles, vdd, chain)
        print(f"access: {name} mode, {len(times)} timed reads, " + ", ".join(f"{value:.3f}" for value in times) + " ns")
        access[name] = max(times)
        print(f"t_access_{name}_ns = {access[name]:.4f}")
    print(f"replica_over_chain_ns = {access['replica'] - access['chain']:.4f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["stimulus"]:
        sys.stdout.write(stimulus(access_sequence(), "sonde/access.py"))
        sys.exit(0)
    if sys.argv[1:] == ["modes-stimulus"]:
        sys.stdout.write(stimulus(modes_sequence(), "sonde/access.py modes-stimulus"))
        sys.exit(0)
    if sys.argv[1:] == ["modes"]:
        sys.exit(main_modes())
    sys.exit(main())
