"""Active power run"""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from sonde.sequence import (BITS, CYCLE_NS, OUTPUTS, WORDLINES, Cycle, bits_ok, check_span, edge_ns, load_waves,
                            stimulus, wordline_faults)

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "cells" / "sonde_ram.sp"
POWER_DECK = ROOT / "benches" / "tran_power.sp"

PAIRS = 10
WAVE_FILE = "power.dat"
SUPPLIES = ["i_vdd", "i_vref"]
BREAKDOWN_FILE = "power_breakdown.dat"

# Supply nets of the macro that a block instance can connect to
SUPPLY_NETS = ("vdd", "vddp", "vddpre", "vdda")

# Blocks by their instance name less its index
BLOCK_NAMES = {
    "control": "control",
    "chain": "delay chain",
    "decoder": "decoder",
    "wl": "wordline drivers",
    "wlreplica": "replica wordline driver",
    "array": "array",
    "pch": "precharge",
    "sa": "sense amplifiers",
    "replica": "replica slice",
    "wd": "write drivers",
    "power": "power switch",
    "sleep": "sleep control",
    "header": "VDDP header",
    "headerpre": "VDDPRE header",
}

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


def macro_lines(path=MACRO):
    """The sonde_ram subcircuit's lines, each instance joined with its continuation lines."""
    lines = []
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "sonde_ram"]:
            inside = True
        if not inside:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
        if words[:1] == [".ends"]:
            return lines
    raise ValueError(f"{path} holds no whole sonde_ram subcircuit")


def block_of(instance):
    return re.sub(r"\d+$", "", instance[1:].lower())


def branch_source(net, block):
    return f"vbranch_{net}_{block}"


def breakdown_macro(path=MACRO):
    """The macro with every supply pin of each top-level instance fed through a zero-volt source
    of its block, as (subcircuit lines, [(block, net)])."""
    lines = []
    branches = []
    for line in macro_lines(path):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            lines.append(line)
            continue
        block = block_of(words[0])
        ports = []
        for word in words[1:-1]:
            if word.lower() in SUPPLY_NETS and "=" not in word:
                net = word.lower()
                if (block, net) not in branches:
                    branches.append((block, net))
                word = f"{net}_{block}"
            ports.append(word)
        lines.append(" ".join([words[0], *ports, words[-1]]))
    if not branches:
        raise ValueError("no instance of the macro connects to a supply net")

    # feed each block's supply pins from the macro's own nets
    sources = ["", "* supply branches, one a block and net"]
    sources += [f"{branch_source(net, block).upper()} {net} {net}_{block} 0" for block, net in branches]
    return lines[:-1] + sources + lines[-1:], branches


def branch_names(branches):
    return [f"i_{net}_{block}" for block, net in branches]


def breakdown_deck(power_deck=POWER_DECK, macro=MACRO):
    """The power deck with the macro's supplies split by block."""
    subcircuit, branches = breakdown_macro(macro)
    currents = [f"i(v.xram.{branch_source(net, block)})" for block, net in branches]
    text = Path(power_deck).read_text()
    head, title, rest = text.partition("\n")
    if ".include ../cells/sonde_ram.sp\n" not in rest:
        raise ValueError(f"{power_deck} does not include the macro")
    rest = rest.replace(".include ../cells/sonde_ram.sp\n", ".include ../cells/sonde_array.sp\n", 1)
    saves = re.findall(r"^(save|wrdata power\.dat) (.*)$", rest, flags=re.MULTILINE)
    if len(saves) != 2:
        raise ValueError(f"{power_deck} has no save and wrdata pair")
    for verb, vectors in saves:
        written = "wrdata " + BREAKDOWN_FILE if verb.startswith("wrdata") else verb
        rest = rest.replace(f"{verb} {vectors}", f"{written} {vectors} {' '.join(currents)}", 1)
    rest = rest.replace("\n* macro\n", "\n" + "\n".join(subcircuit) + "\n\n* macro\n", 1)
    rest = rest.replace("the currents of both sources", "the currents of both sources and every branch", 1)
    lines = [
        "* sonde-ram active power testbench, split by block",
        "* Generated by sonde/power.py breakdown-deck; edit the script, not this file.",
    ]
    return "\n".join(lines) + "\n" + rest


def breakdown_config():
    """A configuration of the sign-off benches and this one, for runs outside CI."""
    return "\n".join([
        "# Written by sonde/power.py for make power_breakdown; not a sign-off configuration.",
        'include = "signoff/sonde_ram.toml"',
        'name = "power_breakdown"',
        "",
        "[[bench]]",
        'name = "power_breakdown"',
        'deck = "benches/tran_power_breakdown.sp"',
        'post = "python3 -m sonde.power breakdown"',
        "minutes = 20",
    ]) + "\n"


def block_energy(time, waves, branches, vdd, start_ns, stop_ns):
    """Energy a cycle of each block in joules. Charge into VDDA or VDDP came from VDD through its
    header, so every branch is counted at VDD, and the header's own share is what it drew from VDD
    less what it delivered."""
    cycles = (stop_ns - start_ns) / CYCLE_NS
    energy = {}
    for (block, net), name in zip(branches, branch_names(branches)):
        drawn = average(time, waves[name], start_ns, stop_ns) * vdd * CYCLE_NS * 1e-9
        energy[block] = energy.get(block, 0.0) + drawn
    from_vref = -average(time, waves["i_vref"], start_ns, stop_ns) * (vdd - VREF_DROP_V) * CYCLE_NS * 1e-9
    energy["vref"] = from_vref
    return {block: value for block, value in energy.items()}, cycles


def operation_energy(time, waves, branches, vdd, cycles, operation):
    """Mean energy of each block in the cycles of one operation, each from its edge to the next."""
    totals = {}
    count = 0
    for index, cycle in enumerate(cycles):
        if cycle.operation != operation:
            continue
        count += 1
        energy, _ = block_energy(time, waves, branches, vdd, edge_ns(index), edge_ns(index + 1))
        for block, value in energy.items():
            totals[block] = totals.get(block, 0.0) + value
    return {block: value / count for block, value in totals.items()}


def checked_run(folder, wave_file, names, vdd, label):
    """The run's waves, or None when the macro did not write and read correctly."""
    cycles = power_sequence()
    print(f"{label}: reading {folder / wave_file}")
    time, waves = load_waves(folder / wave_file, names)
    check_span(time, cycles)
    faults, largest = wordline_faults(time, waves, cycles, vdd)
    print(f"largest_unselected_wordline_v = {largest:.4f}")
    reads = sum(cycle.operation == "read" for cycle in cycles)
    correct = bits_ok(time, waves, cycles, vdd)
    print(f"{label}: {correct} of {reads * BITS} read bits correct")
    if faults or correct != reads * BITS:
        for fault in faults[:20]:
            print(f"  {fault}")
        print(f"{label}: the macro did not write and read correctly, so no power is given")
        return None
    return time, waves


def breakdown():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, branches = breakdown_macro()
    names = OUTPUTS + WORDLINES + SUPPLIES + branch_names(branches)
    run = checked_run(folder, BREAKDOWN_FILE, names, vdd, "power_breakdown")
    if run is None:
        return 1
    time, waves = run

    # split the window's energy by block
    start, stop = window_ns()
    energy, count = block_energy(time, waves, branches, vdd, start, stop)
    cycles = power_sequence()
    writes = operation_energy(time, waves, branches, vdd, cycles, "write")
    reads = operation_energy(time, waves, branches, vdd, cycles, "read")
    from_vdd, from_vref = active_power_w(time, waves, vdd, start, stop)
    pins = from_vdd + from_vref
    total = sum(energy.values()) / (CYCLE_NS * 1e-9)
    print(f"power_breakdown: {count:g} cycles from {start:g} to {stop:g} ns, energy in fJ a cycle")
    print(f"{'block':<26}{'write':>9}{'read':>9}{'mean':>9}{'uW':>9}")
    for block in sorted(energy, key=energy.get, reverse=True):
        name = BLOCK_NAMES.get(block, "VREF source" if block == "vref" else block)
        print(f"{name:<26}{writes[block] * 1e15:9.1f}{reads[block] * 1e15:9.1f}{energy[block] * 1e15:9.1f}"
              f"{energy[block] / (CYCLE_NS * 1e-9) * 1e6:9.2f}")
    print(f"{'sum':<26}{sum(writes.values()) * 1e15:9.1f}{sum(reads.values()) * 1e15:9.1f}"
          f"{sum(energy.values()) * 1e15:9.1f}{total * 1e6:9.2f}")
    for block, value in energy.items():
        print(f"e_{block}_fj = {value * 1e15:.2f}")
    print(f"p_blocks_uw = {total * 1e6:.4f}")
    print(f"p_active_uw = {pins * 1e6:.4f}")

    # the blocks must account for the pins
    if abs(total - pins) > 1e-3 * abs(pins):
        print(f"power_breakdown: the blocks sum to {total * 1e6:.3f} uW, the pins to {pins * 1e6:.3f} uW")
        return 1
    return 0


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
    if sys.argv[1:] == ["breakdown-deck"]:
        sys.stdout.write(breakdown_deck())
        sys.exit(0)
    if sys.argv[1:] == ["breakdown-config"]:
        sys.stdout.write(breakdown_config())
        sys.exit(0)
    if sys.argv[1:] == ["breakdown"]:
        sys.exit(breakdown())
    if sys.argv[1:] == ["window"]:
        print(*window_ns())
        sys.exit(0)
    sys.exit(main())
