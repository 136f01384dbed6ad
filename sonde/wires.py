"""Wire loads for block testbenches"""

import re
from pathlib import Path

from sonde.sa_offset import NetlistError, net_capacitance, spice_number

TOP_NETLIST = Path(__file__).resolve().parents[1] / "cells" / "sonde_ram.sp"


def top_estimates(nets, text=None):
    """The estimated wire capacitance (F) that the macro's top level puts on each net."""
    text = TOP_NETLIST.read_text() if text is None else text
    values = {}
    for net in nets:
        match = re.search(rf"^X\S+\s+{re.escape(net)}\s+vss\s+cparasitic\s+c=(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise NetlistError(f"the macro's top level has no wire estimate on {net}")
        values[net] = spice_number(match.group(1))
    return values


def array_wires(netlist_text, nets):
    """The extracted capacitance (F) on each net of the drawn array."""
    return net_capacitance(netlist_text, nets)


def deck_values(names, values):
    """Deck parameters from {parameter: net} and {net: farads}."""
    return {name: f"{values[net]:.6g}" for name, net in names.items()}
