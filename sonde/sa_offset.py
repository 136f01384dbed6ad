"""Sense amplifier offset on extracted wire loads."""

import math
import os
import re
import sys
from pathlib import Path

from sonde.latch_noise import SimulationError, filled_deck, printed_value, run_ngspice

BENCHES = Path(__file__).resolve().parents[1] / "benches"
OFFSET_DECK = BENCHES / "tran_sa_offset.sp"
CAPACITANCE_DECK = BENCHES / "ac_column_cap.sp"

ARRAY_CELL = "sonde_array"
RBL_NET = "rbl0"
REF_NET = "ref0"

OFFSET_FIGURES = (
    "offset_mv",
    "rbl_settle_ns",
    "ref_settle_ns",
    "sense_fall_ns",
    "sense_rise_ns",
    "kick_rbl_mv",
    "kick_ref_mv",
    "kick_diff_mv",
    "sa_energy_fj",
)

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)")


class NetlistError(ValueError):
    pass


def spice_number(text):
    """Read a SPICE number with its scale suffix and any unit letters after it."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, scale, _unit = match.groups()
    return float(mantissa) * SCALES.get(scale, 1.0)


def subcircuit_lines(text, name):
    """Return the port list and the element lines of one subcircuit, continuations joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)

    ports, body = None, []
    for line in joined:
        tokens = line.lower().split()
        if ports is None:
            if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
                ports = [token for token in tokens[2:] if "=" not in token]
            continue
        if tokens[0] == ".ends":
            return ports, body
        body.append(line)
    if ports is None:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    raise NetlistError(f"subcircuit {name} has no .ends")


def net_capacitance(text, nets, cell=ARRAY_CELL):
    """Sum the capacitors on each of nets inside cell, in farads.

    Every capacitor counts whatever its other terminal, because a coupling capacitor loads the
    net as much as one to ground when the other net holds still.
    """
    ports, body = subcircuit_lines(text, cell)
    wanted = [net.lower() for net in nets]
    known = set(ports)
    totals = dict.fromkeys(wanted, 0.0)
    counts = dict.fromkeys(wanted, 0)

    for line in body:
        tokens = line.lower().split()
        known.update(token for token in tokens[1:] if "=" not in token)
        if not tokens[0].startswith("c"):
            continue
        if len(tokens) < 4:
            raise NetlistError(f"{cell}: capacitor line has no value: {line}")
        try:
            value = spice_number(tokens[3])
        except ValueError:
            raise NetlistError(f"{cell}: capacitor value is not a number: {line}") from None
        if not (math.isfinite(value) and value >= 0):
            raise NetlistError(f"{cell}: capacitor value is negative or not finite: {line}")
        first, second = tokens[1], tokens[2]
        for net in wanted:
            if net in (first, second) and first != second:
                totals[net] += value
                counts[net] += 1

    for net in wanted:
        if net not in known:
            raise NetlistError(f"{cell} has no net {net}")
        if counts[net] == 0:
            raise NetlistError(
                f"{cell} has no capacitor on {net}: the netlist holds the schematic array, "
                "not its extraction"
            )
    return totals


def capacitance_mismatch(rbl_farads, ref_farads):
    """Return the absolute difference of the two node capacitances."""
    values = (float(rbl_farads), float(ref_farads))
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"node capacitances must be finite and positive, got {values}")
    return abs(values[0] - values[1])


def read_figures(log, names, deck):
    figures = {name: printed_value(log, name, deck) for name in names}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{deck}: {name} = {value} is not finite")
    return figures


def main():
    # read the environment
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"sense amplifier offset not measured: environment: {error} is not set", file=sys.stderr)
        return 2
    for path in (header, netlist):
        if not path.is_file():
            print(f"sense amplifier offset not measured: {path} is missing", file=sys.stderr)
            return 2
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C, "
          f"VDD {os.environ.get('SIGNOFF_VDD', '?')} V, mismatch seed {seed}")

    # read the wire loads
    try:
        wires = net_capacitance(netlist.read_text(), (RBL_NET, REF_NET))
    except (NetlistError, OSError) as error:
        print(f"sense amplifier offset not measured: {error}", file=sys.stderr)
        return 1
    print(f"extracted wire capacitance: {RBL_NET} {wires[RBL_NET] * 1e15:.3f} fF, "
          f"{REF_NET} {wires[REF_NET] * 1e15:.3f} fF")
    loads = {"c_rbl_wire": f"{wires[RBL_NET]:.6g}", "c_ref_wire": f"{wires[REF_NET]:.6g}"}

    # simulate the offset and the column capacitance
    try:
        log = run_ngspice(folder, "tran_sa_offset", filled_deck(OFFSET_DECK, header, netlist, loads))
        figures = read_figures(log, OFFSET_FIGURES, "tran_sa_offset")
        log = run_ngspice(folder, "ac_column_cap", filled_deck(CAPACITANCE_DECK, header, netlist, loads))
        capacitance = read_figures(log, ("rbl_cap_ff", "ref_cap_ff"), "ac_column_cap")
        figures.update(capacitance)
        figures["ref_cap_mismatch_ff"] = capacitance_mismatch(capacitance["rbl_cap_ff"], capacitance["ref_cap_ff"])
    except (SimulationError, OSError, ValueError) as error:
        print(f"sense amplifier offset not measured: {error}", file=sys.stderr)
        return 1

    # report
    figures["rbl_wire_ff"] = wires[RBL_NET] * 1e15
    figures["ref_wire_ff"] = wires[REF_NET] * 1e15
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
