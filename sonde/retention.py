"""Retention run of the whole macro"""

import os
import sys
from pathlib import Path

import numpy as np

from sonde.pattern import checkerboard
from scipy.integrate import trapezoid

from sonde.sequence import (BITS, OUTPUTS, SAMPLE_NS, WORDLINES, WORDS, Cycle, bits_ok, check_span, edge_ns,
                            initial_state, load_waves, logic_level, sample, seconds, stimulus, stop_ns,
                            wordline_faults)
from sonde.settle import movement_over_last_time_constant

WAVE_FILE = "retention.dat"
CELL_FILE = "cells.txt"
SETTLED_MV = 2.0

# CLK stays low this long in sleep before the first clock edge
SETTLE_NS = 2.0e6
SLEEP_CYCLES = 3

# Largest time step while the clock runs, set by clock breakpoints since TMAX serves the settling.
# With points every 2 ns the run at tt, 1.32 V stopped on VREF at the first read after wake.
STEP_NS = 1.0

# Q holds this value, set by the operating point, until the first read after wake
Q_PRESET = 0x3C3C

# VDDP must be this close to VDD before the first access edge after wake
VDDP_READY = 0.98

# The registers on VDDP come up in any state at wake. The run forces them up as a write of word 15
# with every bit 1 at supplies above this one, and as a read of word 0 at the others, through
# switches on both latches of each register that open before CLK falls.
WRITE_STATE_ABOVE_V = 1.2
REGISTERS = ["en", "we", "tsel"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
WRITE_STATE = {name: 1 for name in REGISTERS}
READ_STATE = {name: int(name == "en") for name in REGISTERS}
FORCE_NS = 8.0

CELLS = Path(__file__).resolve().parents[1] / "cells"
POWER_SWITCH = CELLS / "sonde_power_switch.sp"
TERMINAL_CURRENTS = {"d": "ide", "g": "ige", "s": "ise", "b": "ibe"}
CAPACITOR = "cap_cmim"
CAPACITOR_PLATES = ("plus", "minus")

# Instances of the array's power switch and of the gated rails' headers in the macro
ARRAY_SWITCH = "xpower"
GATED_HEADERS = {"xheader": "sonde_periphery_header", "xheaderpre": "sonde_precharge_header"}


def supply_terminals(path=POWER_SWITCH, subckt="sonde_power_switch"):
    """Every device terminal of a power switch on VDD, as (device, model, current name).

    A MIM capacitor (the kit's cap_cmim, plates PLUS and MINUS) carries only displacement current,
    which is still part of the pin's current while a node moves, so its plate on VDD is listed too.
    """
    terminals = []
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx":
            if len(words) >= 4 and words[3] == CAPACITOR:
                for plate, node in zip(CAPACITOR_PLATES, words[1:3]):
                    if node == "vdd":
                        terminals.append((words[0].lower(), CAPACITOR, plate))
                continue
            if len(words) < 6 or not words[5].startswith("sg13_"):
                raise ValueError(f"unexpected device line in {path}: {line}")
            for terminal, node in zip("dgsb", words[1:5]):
                if node == "vdd":
                    terminals.append((words[0].lower(), words[5], TERMINAL_CURRENTS[terminal]))
    if not terminals:
        raise ValueError(f"no device of {path} connects to vdd")
    return terminals


def supply_current(terminal_current, model, current=None):
    """Current from VDD into a device terminal.

    The kit's PSP devices report a terminal current flowing into the terminal for NMOS and out of
    it for PMOS, so the PMOS sign is turned. A MIM capacitor reports the current through the series
    resistor at its PLUS plate, which flows out of its MINUS plate.
    """
    if model == CAPACITOR:
        if current not in CAPACITOR_PLATES:
            raise ValueError(f"a capacitor plate must be one of {CAPACITOR_PLATES}, not {current}")
        return terminal_current if current == CAPACITOR_PLATES[0] else -terminal_current
    return -terminal_current if "pmos" in model else terminal_current


def terminal_vector(device, model, current, instance=ARRAY_SWITCH):
    if model == CAPACITOR:
        return f"@r.xram.{instance}.{device}.r1[i]"
    return f"@n.xram.{instance}.{device}.n{model}[{current}]"


def header_terminals():
    return [(device, model, current, instance) for instance, cell in GATED_HEADERS.items()
            for device, model, current in supply_terminals(CELLS / f"{cell}.sp", cell)]


def array_terminals():
    return [(device, model, current, ARRAY_SWITCH) for device, model, current in supply_terminals()]


def terminal_names(terminals):
    return [f"{instance}_{device}_{current}" for device, _, current, instance in terminals]


def retention_sequence():
    cycles = [Cycle("idle", sleep=True) for _ in range(SLEEP_CYCLES)]
    cycles.append(Cycle("idle"))
    for address in range(WORDS):
        cycles.append(Cycle("read", address, checkerboard(address)))
    cycles.append(Cycle("idle"))
    return cycles


def wake_cycle(cycles):
    return next(index for index, cycle in enumerate(cycles) if not cycle.sleep)


def check_ns(cycles):
    """Cell nodes are checked just before the edge that wakes the macro."""
    return edge_ns(wake_cycle(cycles), SETTLE_NS) - 1.0


def forcing(cycles):
    """Switches that set every VDDP register's master and slave latches while VDDP comes up.

    In sg13g2_dfrbp_1 the slave latch holds Q on net5, and the master's node net6 holds the
    complement while CLK is high, when the slave follows it.
    """
    start = edge_ns(wake_cycle(cycles), SETTLE_NS)
    lines = [".model force_switch sw vt=0.5 vh=0.05 ron=1k roff=1e12"]
    for name, level, states in (("write", f"{{vdd>{WRITE_STATE_ABOVE_V}?vdd:0}}", WRITE_STATE),
                                ("read", f"{{vdd>{WRITE_STATE_ABOVE_V}?0:vdd}}", READ_STATE)):
        lines.append(f"VFORCE{name.upper()} force_{name} 0 PWL(0 0 {seconds(start)} 0 {seconds(start + 0.1)} {level} "
                     f"{seconds(start + FORCE_NS)} {level} {seconds(start + FORCE_NS + 0.1)} 0)")
        for register, state in states.items():
            flop = f"xram.xcontrol.xf{register}"
            slave, master = ("xram.vddp", "0") if state else ("0", "xram.vddp")
            lines.append(f"SQ{name.upper()}{register.upper()} {flop}.net5 {slave} force_{name} 0 force_switch")
            lines.append(f"SM{name.upper()}{register.upper()} {flop}.net6 {master} force_{name} 0 force_switch")
    return lines


def first_above(time, wave, level, start_ns):
    """Time after start_ns at which the wave first reaches level, or None."""
    for index in range(len(time)):
        if time[index] >= start_ns * 1e-9 and wave[index] >= level:
            return time[index] * 1e9 - start_ns
    return None


def stored_bit(row, column):
    return checkerboard(row) >> column & 1


def cell_nodes():
    for row in range(WORDS):
        for column in range(BITS):
            yield row, column, f"xram.xarray.q_{row}_{column}", f"xram.xarray.qb_{row}_{column}"


def deck():
    cycles = retention_sequence()
    stop = stop_ns(cycles, SETTLE_NS)
    waves = ["v(clk)", "v(xram.vdda)", "v(xram.vddp)", "i(vvdd)", "i(vvref)"] + [f"v({name})" for name in OUTPUTS] + [
        f"v(xram.{name})" for name in WORDLINES] + [terminal_vector(*item) for item in array_terminals() + header_terminals()]
    cells = [node for _, _, true, complement in cell_nodes() for node in (true, complement)]

    lines = [
        "* sonde-ram retention testbench",
        "* Generated by sonde/retention.py; edit the script, not this file.",
        "",
        ".include ../cells/sonde_ram.sp",
        ".include retention_stimulus.sp",
        "",
        "* supplies, the macro apart from the bench drivers",
        "VVDD vdd 0 {vdd}",
        "VVDDB vddb 0 {vdd}",
        "",
        "* sense reference through 1 kOhm of poly",
        "VVREF vref_source 0 {vdd-0.12}",
        "XRVREF vref_source vref 0 rppd w=0.5e-6 l=2e-6",
        "",
        "* input drivers",
        "XDCLK clk clk_source vddb 0 sg13g2_buf_2",
    ]
    names = ["en", "we", "sleep", "tsel"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]
    lines += [f"XD{name.upper()} {name} {name}_source vddb 0 sg13g2_buf_1" for name in names]
    lines += [
        "",
        "* macro",
        "XRAM clk en we sleep tsel a0 a1 a2 a3 " + " ".join(f"d{i}" for i in range(BITS)) + " "
        + " ".join(f"q{i}" for i in range(BITS)) + " vref vdd 0 sonde_ram",
        "",
        "* output loads",
    ]
    lines += [f"XLQ{i} qload{i} q{i} vddb 0 sg13g2_buf_1" for i in range(BITS)]
    lines += ["", "* registers on VDDP forced at wake, as a write at the high supply and as a read at the low one"]
    lines += forcing(cycles)

    # The operating point is the sleeping macro holding its pattern, so VDDA starts settled
    lines += ["", "* sleeping macro with a stored checkerboard"]
    lines += initial_state(stored_bit, asleep=True, outputs=Q_PRESET)

    lines += [
        "",
        "* This run judges function and levels, so it takes the default trtol. The clock breakpoints",
        "* bound the step while the cycles run, and Gear with the default reltol keeps VREF from stalling.",
        ".option method=gear klu",
        f".tran 1n {stop * 1e-9:.6e} 0 {SETTLE_NS * 1e-11:.6e}",
        "",
        ".control",
        "save " + " ".join(waves + [f"v({node})" for node in cells]),
        "run",
        f"wrdata {WAVE_FILE} " + " ".join(waves),
        "",
        "* cell nodes before wake",
        f"echo {len(cells)} > {CELL_FILE}",
    ]
    at = check_ns(cycles)
    for index, node in enumerate(cells):
        lines.append(f"meas tran cell{index} find v({node}) at={at * 1e-9:.9e} > /dev/null")
        lines.append(f"echo {node} $&cell{index} >> {CELL_FILE}")
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def load_cells(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = path.read_text().split("\n")
    count = int(rows[0])
    values = {}
    for row in rows[1:]:
        if not row.strip():
            continue
        node, value = row.split()
        values[node] = float(value)
    if len(values) != count:
        raise ValueError(f"{path} holds {len(values)} cell nodes, expected {count}")
    return values


def cell_faults(values, vdda):
    faults = []
    for row, column, true, complement in cell_nodes():
        expected = stored_bit(row, column)
        for node, bit in ((true, expected), (complement, 1 - expected)):
            if node not in values:
                raise ValueError(f"cell node {node} is missing")
            level = logic_level(values[node], vdda)
            if level != bit:
                faults.append(f"{node} at {values[node]:.3f} V, expected {'VDDA' if bit else 'VSS'}")
    return faults


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = retention_sequence()
    array, header = array_terminals(), header_terminals()
    names = ["clk", "vdda", "vddp", "i_vdd", "i_vref"] + OUTPUTS + WORDLINES + terminal_names(array + header)
    print(f"retention: reading {folder / WAVE_FILE}")
    time, waves = load_waves(folder / WAVE_FILE, names)
    check_span(time, cycles, SETTLE_NS)

    # Settling while CLK is low
    settle_end = SETTLE_NS * 1e-9
    movement, tau = movement_over_last_time_constant(time, waves["vdda"], 0.5 * settle_end, settle_end)
    vdda_settled = sample(time, waves["vdda"], SETTLE_NS)
    print(f"retention: VDDA {vdda_settled:.4f} V after {SETTLE_NS / 1e6:g} ms with CLK low, "
          f"{1e3 * movement:.3f} mV over its last time constant"
          + (f" ({1e6 * tau:.1f} us)" if tau else " (flat)"))
    if movement * 1e3 > SETTLED_MV:
        print(f"retention: VDDA still moves more than {SETTLED_MV} mV, so no figure is given")
        return 1

    # Supply currents at the end of the quiet window
    quiet = (time >= 0.9 * settle_end) & (time <= settle_end)
    if np.count_nonzero(quiet) < 2:
        raise ValueError("too few samples at the end of the settling window")

    def quiet_average(wave):
        return float(trapezoid(wave[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0]))

    def through(terminals):
        return quiet_average(sum(supply_current(waves[name], model, current)
                                 for name, (_, model, current, _) in zip(terminal_names(terminals), terminals)))

    retention_current = through(array)
    header_current = through(header)
    vdd_current = -quiet_average(waves["i_vdd"])
    vref_current = -quiet_average(waves["i_vref"])
    vddp_sleep = quiet_average(waves["vddp"])
    print(f"retention: in sleep, VDD pin {1e9 * vdd_current:.2f} nA (array {1e9 * retention_current:.2f} nA, "
          f"VDDP and precharge headers {1e9 * header_current:.2f} nA, blocks on VDD "
          f"{1e9 * (vdd_current - retention_current - header_current):.2f} nA), VREF pin {1e9 * vref_current:.2f} nA, "
          f"VDDP at {1e3 * vddp_sleep:.1f} mV")

    # Supply while the clock runs in sleep
    wake = edge_ns(wake_cycle(cycles), SETTLE_NS)
    asleep = (time >= settle_end) & (time <= wake * 1e-9)
    vdda_clocked = float(np.min(waves["vdda"][asleep]))
    print(f"vddarray_v = {min(vdda_settled, vdda_clocked):.4f}")
    print(f"i_retention_na = {1e9 * retention_current:.3f}")
    print(f"i_sleep_total_na = {1e9 * (vdd_current + vref_current):.3f}")
    print(f"i_sleep_vdd_blocks_na = {1e9 * (vdd_current - retention_current - header_current):.3f}")
    print(f"i_sleep_headers_na = {1e9 * header_current:.3f}")
    print(f"i_sleep_vref_na = {1e9 * vref_current:.3f}")
    print(f"vddp_sleep_v = {vddp_sleep:.4f}")

    # VDDP from collapse to the first access edge, one cycle after the wake edge
    settled = first_above(time, waves["vddp"], VDDP_READY * vdd, wake)
    vddp_ratio = sample(time, waves["vddp"], edge_ns(wake_cycle(cycles) + 1, SETTLE_NS) - 0.05) / vdd
    state = "a write of word 15" if vdd > WRITE_STATE_ABOVE_V else "a read of word 0"
    print(f"retention: VDDP registers forced up as {state}; VDDP within {100 * (1 - VDDP_READY):g}% of VDD "
          + (f"{settled:.2f} ns after the wake edge" if settled is not None else "never"))
    print(f"vddp_ratio = {vddp_ratio:.4f}")
    if settled is not None:
        print(f"vddp_wake_ns = {settled:.3f}")

    faults, largest = wordline_faults(time, waves, cycles, vdd, SETTLE_NS)
    print(f"largest_unselected_wordline_v = {largest:.4f}")
    print(f"largest_wordline_ratio = {largest / vdd:.4f}")

    vdda_check = sample(time, waves["vdda"], check_ns(cycles))
    faults += cell_faults(load_cells(folder / CELL_FILE), vdda_check)

    # Q keeps its preset through sleep and the wake cycle
    held = 0
    for bit in range(BITS):
        levels = [logic_level(sample(time, waves[f"q{bit}"], edge_ns(index, SETTLE_NS) + SAMPLE_NS), vdd)
                  for index in range(wake_cycle(cycles) + 1)]
        held += all(level == (Q_PRESET >> bit & 1) for level in levels)
        for index, level in enumerate(levels):
            if level != (Q_PRESET >> bit & 1):
                faults.append(f"cycle {index}: q{bit} lost its value in sleep or wake")
    print(f"q_held_bits = {held}")
    # A fault withholds bits_ok, so the data rows fail, while the figures above still judge theirs
    if faults:
        print(f"retention: {len(faults)} faults, so no bits_ok is given")
        for fault in faults[:20]:
            print(f"  {fault}")
        return 0

    print(f"retention: every cell node within 10% of a rail at {check_ns(cycles) / 1e6:.6f} ms, Q held in sleep")
    print(f"bits_ok = {bits_ok(time, waves, cycles, vdd, SETTLE_NS)}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["stimulus"]:
        sys.stdout.write(stimulus(retention_sequence(), "sonde/retention.py", SETTLE_NS, STEP_NS))
        sys.exit(0)
    if sys.argv[1:] == ["deck"]:
        sys.stdout.write(deck())
        sys.exit(0)
    sys.exit(main())
