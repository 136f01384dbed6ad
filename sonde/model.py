"""Read-path model of the macro from block runs"""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from sonde import access
from sonde.latch_noise import SimulationError, filled_deck, run_ngspice
from sonde.replica import REPLICA_ON_PORTS, SUPPLIES, TRIP_DECK, TRIP_WAVES, replica_column, trip_point
from sonde.sa_offset import NetlistError
from sonde.sequence import BITS, WORDS, Cycle, crossing_ns, load_waves, stimulus, stop_ns
from sonde.wires import array_wires, deck_values, top_estimates

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
TIMING_DECK = BENCHES / "tran_model_timing.sp"
COLUMN_DECK = BENCHES / "tran_model_column.sp"
MODEL = ROOT / "rtl" / "sonde_ram_model.sv"
ACCESS_BENCH = ROOT / "tb" / "sonde_ram_model_access_tb.sv"
TOP_NETLIST = CELLS / "sonde_ram.sp"
ACCESS_DECK = BENCHES / "tran_access.sp"
ACCESS_STIMULUS = BENCHES / "model_access_stimulus.sp"

# The timing run starts from an operating point after a read of FIRST_ROW, with CLK low and the
# address inputs already at TIMED_ROW. Rows 5 and 10 differ in every address bit, so each bit
# changes at the one timed edge. The run is made once in each SAE mode and ends about 2.5 ns
# after SAE at ss.
FIRST_ROW = 5
TIMED_ROW = 10
TIMED_EDGE_NS = 1.0
TIMING_STOP_NS = 6.0
EDGE_NS = 0.1

# RBL is timed from RWL at VDD/2 until it has fallen this far
DISCHARGE_V = 0.3

# RRBL is timed from RRWL at VDD/2 down to this fraction of VDD. The window holds the detector's
# trip point at every corner, yet does not depend on it, so C_RRBL is still measured when a slip
# puts the trip point at VDD.
REPLICA_END_SHARE = 0.5

# sense amplifier input differences, RBL below REF (a 0) or above it (a 1 at the precharge level)
SENSE_POINTS = (("small", 0.04, False), ("mid", 0.12, True), ("large", 0.36, False))
REFERENCE_DROP_V = 0.12

# precharge release and SAE of the column run
FIRST_EDGE_NS = 2.0
SENSE_DELAY_NS = 1.5

# the model's SAE time must reproduce the timing run's within this
SAE_TOLERANCE_NS = 1e-3

# estimated wire loads of the top level that the timing run carries too
TOP_WIRES = {
    "c_sae_wire": "sae",
    "c_pch_wire": "pch_b",
    "c_sleep_wire": "sleep_r",
    "c_rwlen_wire": "rwlen",
    "c_wwlen_wire": "wwlen",
    "c_predecode_wire": "low_b0",
    "c_rrwl_route": "rrwl",
    "c_det_route": "det",
}

ARRAY_WIRES = {
    "c_rbl_wire": "rbl0",
    "c_ref_wire": "ref0",
    "c_rwl_wire": f"rwl{TIMED_ROW}",
    "c_wwl_wire": f"wwl{TIMED_ROW}",
    "c_rrbl_wire": "rrbl",
    "c_rrwl_wire": "rrwl",
}

COLUMN_LOADS = ("c_rbl_wire", "c_ref_wire", "c_rwl_wire", "c_rrbl_wire", "c_rrwl_wire", "c_rrwl_route", "c_det_route")

TIMING_WAVES = ["clk", "rwl", "rrwl", "sae"]
COLUMN_WAVES = ["rwl", "rbl", "iread", "rrwl", "rrbl", "ireplica", "sae"] + [
    f"{signal}_{name}" for name, _dv, _high in SENSE_POINTS for signal in ("set", "q")]

# figures of the model's access testbench, for the replica mode and then the delay-chain mode
MODES = (("", "replica"), ("_chain", "delay-chain"))
MODEL_FIGURES = [f"model_{name}{suffix}{unit}" for suffix, _mode in MODES
                 for name, unit in (("reads", ""), ("margin", "_mv"), ("sae", "_ns"), ("access", "_ns"), ("errors", ""))]

SIMULATOR_TIMEOUT_S = 600



@dataclass
class Parameters:
    t_wl_ns: float
    i_read_ua: float
    c_rbl_ff: float
    t0_ns: float
    tau_ns: float
    v1_v: float
    t_q_ns: float
    t_rwl_ns: float
    c_rrbl_ff: float
    v_m_v: float
    t_det_ns: float
    k: int
    t_sae_chain_ns: float

    def overrides(self):
        return {
            "T_WL_NS": self.t_wl_ns, "I_READ_UA": self.i_read_ua, "C_RBL_FF": self.c_rbl_ff,
            "T0_NS": self.t0_ns, "TAU_NS": self.tau_ns, "V1_V": self.v1_v, "T_Q_NS": self.t_q_ns,
            "T_RWL_NS": self.t_rwl_ns, "C_RRBL_FF": self.c_rrbl_ff, "V_M_V": self.v_m_v,
            "T_DET_NS": self.t_det_ns, "REPLICA_PORTS": self.k, "T_SAE_CHAIN_NS": self.t_sae_chain_ns,
        }


# ---------------------------------------------------------------- decks

def pwl(points):
    return "PWL(" + " ".join(f"{time}n {level}" for time, level in points) + ")"


def timing_sources():
    """One rising clock edge, and EN, TSEL and the address of the timed row held from the start."""
    level = lambda high: "{vdd}" if high else "0"
    clock = [(0, 0), (TIMED_EDGE_NS, 0), (round(TIMED_EDGE_NS + EDGE_NS, 3), "{vdd}")]
    lines = [f"VCLK clk_source 0 {pwl(clock)}", "VEN en_source 0 {vdd}", "VTSEL tsel_source 0 {chain*vdd}"]
    lines += [f"VA{bit} a{bit}_source 0 {level(TIMED_ROW >> bit & 1)}" for bit in range(4)]
    return lines


def register_states():
    """.ic lines that leave the control block's registers after a read of FIRST_ROW.

    The slave latch of sg13g2_dfrbp_1 holds Q on net5 and its complement on net2. Both nodes are
    set, since the operating point at ss then took 220 Newton iterations against 340 with the low
    node held alone. TSEL follows the mode parameter.
    """
    levels = {"en": "{vdd}", "we": "0"}
    levels.update({f"a{bit}": "{vdd}" if FIRST_ROW >> bit & 1 else "0" for bit in range(4)})
    levels.update({f"d{bit}": "0" for bit in range(BITS)})
    levels["tsel"] = "{chain*vdd}"
    complement = {"{vdd}": "0", "0": "{vdd}", "{chain*vdd}": "{vdd-chain*vdd}"}
    lines = [f".ic v(xcontrol.xf{name}.net5)={level} v(xcontrol.xf{name}.net2)={complement[level]}"
             for name, level in levels.items()]
    for name, output in (("sleep", "sleep_q"), ("sleeplate", "sleep_late")):
        lines.append(f".ic v(xsleep.{output})=0 v(xsleep.xf{name}.slave)={{vdd}}")
    return lines


def timing_deck():
    lines = [
        "* sonde-ram model read timing testbench",
        "* Generated by sonde/model.py timing-deck; do not edit.",
        "",
        "* wire loads, replaced by the extracted and estimated values",
    ]
    lines += [f".param {name}=4f" for name in list(ARRAY_WIRES) + list(TOP_WIRES)]
    lines += [
        "",
        "* SAE source, 0 for the replica and 1 for the delay chain, set by the model bench",
        ".param chain=0",
        "",
        "* supplies, the macro apart from the bench drivers",
        *SUPPLIES,
        "",
        f"* read of row {TIMED_ROW} at the one clock edge",
        *timing_sources(),
        "VWE we_source 0 0",
        "VSLEEP sleep_source 0 0",
        "VD d_source 0 0",
        "",
        "* input drivers",
        "XDCLK clk clk_source vddb 0 sg13g2_buf_2",
        "XDEN en en_source vddb 0 sg13g2_buf_1",
        "XDWE we we_source vddb 0 sg13g2_buf_1",
        "XDSLEEP sleep sleep_source vddb 0 sg13g2_buf_1",
        "XDTSEL tsel tsel_source vddb 0 sg13g2_buf_1",
    ]
    lines += [f"XDA{bit} a{bit} a{bit}_source vddb 0 sg13g2_buf_1" for bit in range(4)]
    lines.append("XDD d d_source vddb 0 sg13g2_buf_1")
    data = " ".join(["d"] * BITS)
    dq = " ".join(f"dq{bit}" for bit in range(BITS))
    dq_b = " ".join(f"dq_b{bit}" for bit in range(BITS))
    selects = " ".join(f"sel{row}" for row in range(WORDS))
    lines += [
        "",
        "* control, delay chain and decoder as in the macro",
        "XSLEEP clk sleep clk_int sleep_r hold pch_b vdd 0 sonde_sleep_control",
        "XCONTROL clk en we tsel a0 a1 a2 a3",
        f"+ {data}",
        "+ early late det clk_chain",
        "+ ra0 ra0_b ra1 ra1_b ra2 ra2_b ra3 ra3_b",
        f"+ {dq}",
        f"+ {dq_b}",
        "+ hold rwlen wwlen sae clk_int vdd 0 sonde_control",
        "XCHAIN clk_chain early late vdd 0 sonde_delay_chain",
        f"XDECODER ra0 ra0_b ra1 ra1_b ra2 ra2_b ra3 ra3_b {selects}",
        "+ low_b0 low_b1 low_b2 low_b3 high_b0 high_b1 high_b2 high_b3 vdd 0 sonde_decoder",
        "",
        "* wordline drivers",
    ]
    lines += [f"XWL{row} sel{row} rwlen wwlen hold rwl{row} wwl{row} vdd 0 sonde_wl_driver" for row in range(WORDS)]
    lines += [
        "",
        f"* replica wordline driver, replica column with {REPLICA_ON_PORTS} ports on RRWL, and its slice",
        "XWLREPLICA vdd rwlen 0 hold rrwl wwl_replica vdd 0 sonde_wl_driver",
        *replica_column("rrwl"),
        "XREPLICA rrbl rrwl pch_b sleep_r det vdd 0 sonde_replica_slice",
    ]
    lines += ["", "* read columns, loading SAE and PCH_B as in the macro"]
    for column in range(BITS):
        lines.append(f"XPCH{column} rbl{column} ref{column} vref pch_b sleep_r vdd vdd 0 sonde_precharge")
        lines.append(f"XSA{column} rbl{column} ref{column} sae q{column} vdd vdd 0 sonde_sense_amp")
        lines.append(f"XLQ{column} qload{column} q{column} vddb 0 sg13g2_buf_1")
    lines += ["", f"* row {TIMED_ROW}, alternate data, as the load on its wordlines"]
    for column in range(BITS):
        lines.append(f"XCELL{column} rbl{column} rwl{TIMED_ROW} 0 0 wwl{TIMED_ROW} q{TIMED_ROW}_{column} "
                     f"qb{TIMED_ROW}_{column} vdd 0 sonde_bitcell")
    lines += ["", "* wire loads", "* Plain capacitors carry the extracted wires, the kit's the top-level estimates."]
    for column in range(BITS):
        lines.append(f"CRBL{column} rbl{column} 0 {{c_rbl_wire}}")
        lines.append(f"CREF{column} ref{column} 0 {{c_ref_wire}}")
    for row in range(WORDS):
        lines.append(f"CRWL{row} rwl{row} 0 {{c_rwl_wire}}")
        lines.append(f"CWWL{row} wwl{row} 0 {{c_wwl_wire}}")
    lines += ["CRRBL rrbl 0 {c_rrbl_wire}", "CRRWL rrwl 0 {c_rrwl_wire}"]
    for name, net in TOP_WIRES.items():
        nets = [f"{prefix}{index}" for prefix in ("low_b", "high_b") for index in range(4)] \
            if name == "c_predecode_wire" else [net]
        for each in nets:
            lines.append(f"XC{each.upper()} {each} 0 cparasitic c={{{name}}}")
    lines += ["", "* cell states"]
    lines.append(".ic " + " ".join(
        f"v(q{TIMED_ROW}_{column})={'{vdd}' if column % 2 else 0} v(qb{TIMED_ROW}_{column})={0 if column % 2 else '{vdd}'}"
        for column in range(BITS)))
    lines += ["", f"* registers after a read of row {FIRST_ROW}, slave latch nodes", *register_states()]
    lines += ["", f"* output latches after the read of row {FIRST_ROW}, which has no cells and reads 1"]
    lines += [f".ic v(xsa{column}.qb)=0" for column in range(BITS)]
    saves = f"v(clk) v(rwl{TIMED_ROW}) v(rrwl) v(sae)"
    lines += [
        "",
        ".option trtol=1 method=trap klu",
        f".tran 20p {TIMING_STOP_NS}n 0 0.5n",
        "",
        ".control",
        f"save {saves}",
        "run",
        f"wrdata model_timing.dat {saves}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def column_deck():
    stored = lambda row: row % 2
    lines = [
        "* sonde-ram model read column and sense amplifier testbench",
        "* Generated by sonde/model.py column-deck; do not edit.",
        "",
        "* wire loads, replaced by the extracted values and the top-level estimates",
        ".param c_rbl_wire=26f",
        ".param c_ref_wire=26f",
        ".param c_rwl_wire=19f",
        ".param c_rrbl_wire=26f",
        ".param c_rrwl_wire=19f",
        ".param c_rrwl_route=9f",
        ".param c_det_route=9f",
        "",
        "* supplies",
        *SUPPLIES,
        "",
        "* precharge release, wordline and sense enable",
        f"VCLK clk_source 0 {pwl([(0, 0), (FIRST_EDGE_NS, 0), (FIRST_EDGE_NS + EDGE_NS, '{vdd}')])}",
        "XDCLK pch_b clk_source vddb 0 sg13g2_buf_2",
        f"VRWLEN rwlen_source 0 {pwl([(0, 0), (FIRST_EDGE_NS + 0.3, 0), (FIRST_EDGE_NS + 0.3 + EDGE_NS, '{vdd}')])}",
        "XDRWLEN rwlen rwlen_source vddb 0 sg13g2_buf_1",
        "VSEL sel_source 0 {vdd}",
        "XDSEL sel sel_source vddb 0 sg13g2_buf_1",
        f"VSAE sae_source 0 {pwl([(0, 0), (FIRST_EDGE_NS + SENSE_DELAY_NS, 0), (FIRST_EDGE_NS + SENSE_DELAY_NS + EDGE_NS, '{vdd}')])}",
        "XDSAE sae sae_source vddb 0 sg13g2_buf_2",
        "XDSAEOFF sae_off 0 vddb 0 sg13g2_buf_1",
        "",
        "* read column: the selected cell holds 0 and discharges RBL, its sense amplifier stays in reset",
        "* The ammeter carries the read port's current alone.",
        f"XWL sel rwlen 0 0 rwl wwl vdd 0 sonde_wl_driver",
        "CRWLWIRE rwl 0 {c_rwl_wire}",
        "VIREAD rbl rbl_read 0",
        "XREAD rbl_read rwl 0 0 wwl q_read qb_read vdd 0 sonde_bitcell",
    ]
    for row in range(1, WORDS):
        lines.append(f"XCOLUMN{row} rbl 0 0 0 0 q_column{row} qb_column{row} vdd 0 sonde_bitcell")
    lines += ["", "* the rest of the selected row, holding 1 on precharged bitlines"]
    for column in range(1, BITS):
        lines.append(f"XROW{column} vdd rwl 0 0 wwl q_row{column} qb_row{column} vdd 0 sonde_bitcell")
    lines += [
        "XPRE rbl ref vref pch_b 0 vdd vdd 0 sonde_precharge",
        "XSA rbl ref sae_off q vdd vdd 0 sonde_sense_amp",
        "XLQ qload q vddb 0 sg13g2_buf_1",
        "CRBLWIRE rbl 0 {c_rbl_wire}",
        "CREFWIRE ref 0 {c_ref_wire}",
        "",
        f"* replica column: its {REPLICA_ON_PORTS} ports on RRWL discharge RRBL through one ammeter, and the",
        "* SAE gate loads the detector as in the control block",
        "XWLREPLICA vdd rwlen 0 0 rrwl wwl_replica vdd 0 sonde_wl_driver",
        "CRRWLWIRE rrwl 0 {c_rrwl_wire}",
        "XCRRWL rrwl 0 cparasitic c={c_rrwl_route}",
        "VIREPLICA rrbl rrbl_ports 0",
    ]
    for row in range(WORDS):
        if row < REPLICA_ON_PORTS:
            lines.append(f"XREPLICA{row} rrbl_ports rrwl vdd 0 sonde_replica_cell")
        else:
            lines.append(f"XREPLICA{row} rrbl 0 vdd 0 sonde_replica_cell")
    lines += [
        "XREPLICA rrbl rrwl pch_b 0 det vdd 0 sonde_replica_slice",
        "XSENSEREPLICA det 0 rwlen 0 vdd sae_replica vdd 0 sonde_control_sae",
        "CRRBLWIRE rrbl 0 {c_rrbl_wire}",
        "XCDET det 0 cparasitic c={c_det_route}",
    ]
    for name, dv, high in SENSE_POINTS:
        sign = "+" if high else "-"
        lines += [
            "",
            f"* sense amplifier with RBL {dv * 1e3:.0f} mV {'above' if high else 'below'} REF, its column idle",
            f"VPRE_{name} vpre_{name} 0 {{vdd - {REFERENCE_DROP_V} {sign} {dv}}}",
            f"XPRE_{name} rbl_{name} ref_{name} vref pch_b 0 vpre_{name} vdd 0 sonde_precharge",
            f"XSA_{name} rbl_{name} ref_{name} sae q_{name} vdd vdd 0 sonde_sense_amp",
            f"XLQ_{name} qload_{name} q_{name} vddb 0 sg13g2_buf_1",
            f"CRBL_{name} rbl_{name} 0 {{c_rbl_wire}}",
            f"CREF_{name} ref_{name} 0 {{c_ref_wire}}",
        ]
        for row in range(WORDS):
            lines.append(f"XCELL_{name}{row} rbl_{name} 0 0 0 0 q_{name}{row} qb_{name}{row} vdd 0 sonde_bitcell")

    # latch states
    states = ["v(q_read)=0 v(qb_read)={vdd}"]
    states += [f"v(q_column{row})={'{vdd}' if stored(row) else 0} v(qb_column{row})={0 if stored(row) else '{vdd}'}"
               for row in range(1, WORDS)]
    states += [f"v(q_row{column})={{vdd}} v(qb_row{column})=0" for column in range(1, BITS)]
    for name, _dv, high in SENSE_POINTS:
        states += [f"v(q_{name}{row})={'{vdd}' if stored(row) else 0} v(qb_{name}{row})={0 if stored(row) else '{vdd}'}"
                   for row in range(WORDS)]
        states.append(f"v(q_{name})={0 if high else '{vdd}'} v(xsa_{name}.qb)={'{vdd}' if high else 0}")
    lines += ["", "* cell and output latch states, each output latch opposite to its read"]
    lines += [f".ic {state}" for state in states]

    saves = ["v(rwl)", "v(rbl)", "i(viread)", "v(rrwl)", "v(rrbl)", "i(vireplica)", "v(sae)"]
    for name, _dv, high in SENSE_POINTS:
        saves += [f"v(xsa_{name}.{'seta' if high else 'setb'})", f"v(q_{name})"]
    stop = FIRST_EDGE_NS + SENSE_DELAY_NS + 3.0
    lines += [
        "",
        ".option trtol=1 method=trap klu",
        f".tran 10p {stop}n 0 50p",
        "",
        ".control",
        "save " + " ".join(saves),
        "run",
        "wrdata model_column.dat " + " ".join(saves),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- measurements

def read_timing(time, waves, vdd):
    """t_wl, t_rwl and t_sae of the run's read, each from CLK at VDD/2."""
    half = vdd / 2
    stop = time[-1] * 1e9
    clock = crossing_ns(time, waves["clk"], half, time[0] * 1e9, stop, rising=True)
    wordline = crossing_ns(time, waves["rwl"], half, clock, stop, rising=True)
    replica = crossing_ns(time, waves["rrwl"], half, clock, stop, rising=True)
    sense = crossing_ns(time, waves["sae"], half, clock, stop, rising=True)
    return wordline - clock, replica - clock, sense - clock


def discharge(time, wordline, bitline, current, vdd, end_v):
    """Mean current (uA) and capacitance (fF) of a bitline that read ports discharge.

    The window runs from the wordline at VDD/2 until the bitline has fallen to end_v. The current
    is the charge through the ports over the window's length, and the capacitance is that charge
    over the bitline's drop in the window.
    """
    end_ns = time[-1] * 1e9
    start = crossing_ns(time, wordline, vdd / 2, 0.0, end_ns, rising=True)
    stop = crossing_ns(time, bitline, end_v, start, end_ns, rising=False)
    inside = (time >= start * 1e-9) & (time <= stop * 1e-9)
    grid = np.concatenate(([start * 1e-9], time[inside], [stop * 1e-9]))
    flow = np.interp(grid, time, current)
    charge = float(np.sum(0.5 * (flow[1:] + flow[:-1]) * np.diff(grid)))
    drop = float(np.interp(start * 1e-9, time, bitline)) - end_v
    if not (charge > 0 and drop > 0 and stop > start):
        raise ValueError(f"the bitline did not discharge through its read ports (charge {charge:.3g} C, "
                         f"drop {drop:.3g} V)")
    return charge / ((stop - start) * 1e-9) * 1e6, charge / drop * 1e15


def read_column(time, waves, vdd):
    """I_read (uA) and C_RBL (fF): one read port takes RBL DISCHARGE_V below VDD."""
    return discharge(time, waves["rwl"], waves["rbl"], waves["iread"], vdd, vdd - DISCHARGE_V)


def replica_discharge(time, waves, vdd):
    """Current of every replica port together (uA) and C_RRBL (fF), from VDD to REPLICA_END_SHARE of it."""
    return discharge(time, waves["rrwl"], waves["rrbl"], waves["ireplica"], vdd, REPLICA_END_SHARE * vdd)


def replica_fall_ns(c_rrbl_ff, vdd, v_m, ports, i_read_ua):
    """Time for k read currents to take C_RRBL from VDD to the trip point (fF V / uA is ns)."""
    values = (c_rrbl_ff, vdd, v_m, i_read_ua)
    if not all(math.isfinite(value) for value in values) or c_rrbl_ff <= 0 or i_read_ua <= 0 or ports < 1:
        raise ValueError(f"the replica fall needs a positive C_RRBL, I_read and port count, got {values} and {ports}")
    if not 0 < v_m <= vdd:
        raise ValueError(f"the trip point {v_m} V lies outside 0 to VDD ({vdd} V)")
    return c_rrbl_ff * (vdd - v_m) / (ports * i_read_ua)


def detector_ns(t_sae, t_rwl, c_rrbl_ff, vdd, v_m, ports, i_read_ua):
    """t_det: what the replica-mode SAE time leaves after RRWL and the fall of RRBL to V_M."""
    return t_sae - t_rwl - replica_fall_ns(c_rrbl_ff, vdd, v_m, ports, i_read_ua)


def bitline_fall_mv(t_sae, t_wl, i_read_ua, c_rbl_ff, vdd):
    """Fall of a 0-reading RBL at SAE by the model's discharge equation (uA ns / fF is V)."""
    values = (t_sae, t_wl, i_read_ua, c_rbl_ff, vdd)
    if not all(math.isfinite(value) for value in values) or i_read_ua <= 0 or c_rbl_ff <= 0 or vdd <= 0:
        raise ValueError(f"the bitline fall needs finite times and a positive I_read, C_RBL and VDD, got {values}")
    return 1e3 * min(vdd, max(0.0, i_read_ua * (t_sae - t_wl) / c_rbl_ff))


def sense_delays(time, waves, vdd):
    """For each input difference, (dv, SAE to set node, set node to Q), in V and ns."""
    end_ns = time[-1] * 1e9
    half = vdd / 2
    sense = crossing_ns(time, waves["sae"], half, 0.0, end_ns, rising=True)
    delays = []
    for name, dv, high in SENSE_POINTS:
        decided = crossing_ns(time, waves[f"set_{name}"], half, sense, end_ns, rising=True)
        output = crossing_ns(time, waves[f"q_{name}"], half, decided, end_ns, rising=high)
        delays.append((dv, decided - sense, output - decided))
    return delays


def fit_sense(delays, v1):
    """Least-squares t_0 and tau of t_sense = t_0 + tau ln(V_1 / dV), and the worst residual."""
    if len(delays) < 3:
        raise ValueError("the fit needs three input differences")
    dv = np.array([point[0] for point in delays])
    t = np.array([point[1] for point in delays])
    if np.any(dv <= 0) or len(set(dv)) != len(dv):
        raise ValueError(f"input differences must be positive and distinct, got {dv}")
    basis = np.log(v1 / dv)
    tau, t0 = np.polyfit(basis, t, 1)
    residual = float(np.max(np.abs(t0 + tau * basis - t)))
    if not tau > 0:
        raise ValueError(f"the sense delay does not fall with the input difference (tau {tau:.4g} ns)")
    return float(t0), float(tau), residual


def access_error_pct(model_ns, transistor_ns):
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns) and transistor_ns > 0 and model_ns > 0):
        raise ValueError(f"access times must be finite and positive, got {model_ns} and {transistor_ns}")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


# ---------------------------------------------------------------- model run

def access_cycles():
    """An idle cycle, writes of both data to rows 5 and 10, then reads of 1 after 0 and of 0 after 1
    on every bit in the replica mode. Both the model and the transistors time these cycles."""
    return access.modes_sequence()[:6]


def model_sequence():
    """The access cycles in the replica mode, then again on the delay chain after TSEL rises in
    an idle cycle."""
    replica = access_cycles()
    return [*replica, Cycle("idle", tsel=True), *(replace(cycle, tsel=True) for cycle in replica)]


def sequence_file(path, cycles):
    """One line a cycle: operation (0 idle, 1 write, 2 read), address, data and TSEL, in hex."""
    codes = {"idle": 0, "write": 1, "read": 2}
    path.write_text("".join(f"{codes[cycle.operation]:x} {cycle.address:x} {cycle.data:04x} {int(cycle.tsel)}\n"
                            for cycle in cycles))


def run_model(folder, parameters, vdd, cycles):
    """Run the model through the cycles in Icarus; return its figures for both SAE sources."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    sequence = folder / "model_sequence.hex"
    sequence_file(sequence, cycles)
    overrides = dict(parameters.overrides(), VDD_V=vdd)
    options = [f"-Psonde_ram_model_access_tb.{name}={float(value):.9g}" for name, value in overrides.items()]
    options.append(f"-Psonde_ram_model_access_tb.CYCLES={len(cycles)}")
    binary = folder / "model_access.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *options, str(MODEL), str(ACCESS_BENCH)],
                              cwd=folder, capture_output=True, text=True, timeout=SIMULATOR_TIMEOUT_S)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+sequence={sequence}"], cwd=folder,
                            capture_output=True, text=True, timeout=SIMULATOR_TIMEOUT_S)
    (folder / "model_access.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode}, see model_access.log")
    return model_figures(result.stdout)


def model_figures(log):
    """Reads, read margin, SAE time, access time and read errors of each mode from the model bench's log."""
    figures = {}
    for name in MODEL_FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"model bench printed {name} {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"model bench: {name} = {found[0]} is not a number") from None
    if not all(math.isfinite(value) for value in figures.values()):
        raise SimulationError(f"model bench figures are not finite: {figures}")
    for suffix, mode in MODES:
        if figures[f"model_reads{suffix}"] < 1:
            raise SimulationError(f"model bench made no read in the {mode} mode")
    return figures


# ---------------------------------------------------------------- transistor access

def macro_text():
    """The macro's top level without its include of the schematic array, which the netlist replaces."""
    lines = [line for line in TOP_NETLIST.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines[1:])


def access_deck_text(header, netlist, deck_text=None):
    """The access deck with the model's stimulus and a stop time for the access cycles."""
    lines = (deck_text if deck_text is not None else ACCESS_DECK.read_text()).splitlines()
    body = []
    stimuli = 0
    runs = 0
    for line in lines[1:]:
        words = line.split()
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip('"')
            if name.endswith("sonde_ram.sp"):
                body.append(macro_text())
            elif Path(name).name == "access_stimulus.sp":
                body.append(f'.include "{ACCESS_STIMULUS}"')
                stimuli += 1
            else:
                body.append(f'.include "{(ACCESS_DECK.parent / name).resolve()}"')
        elif words and words[0].lower() == ".tran":
            if len(words) < 3:
                raise SimulationError(f"{ACCESS_DECK.name}: cannot read its run line: {line}")
            words[2] = f"{stop_ns(access_cycles()):g}n"
            body.append(" ".join(words))
            runs += 1
        else:
            body.append(line)

    # check that the deck takes the model's cycles and stops when they end
    if stimuli != 1 or runs != 1:
        raise SimulationError(f"{ACCESS_DECK.name}: found {stimuli} stimulus includes and {runs} .tran lines, "
                              "expected one of each")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def transistor_access_ns(folder, header, netlist, vdd):
    run_ngspice(folder, "tran_access", access_deck_text(header, netlist))
    cycles = access_cycles()
    time, waves = load_waves(folder / access.WAVE_FILE, access.WAVE_NAMES)
    reads = sum(cycle.operation == "read" for cycle in cycles)
    correct = access.bits_ok(time, waves, cycles, vdd)
    if correct != reads * BITS:
        raise SimulationError(f"tran_access: {correct} of {reads * BITS} read bits correct")
    margin = min(access.sense_margins_mv(time, waves, cycles, vdd))
    return max(access.access_times_ns(time, waves, cycles, vdd)), margin


# ---------------------------------------------------------------- command

def wire_loads(netlist_text):
    wires = array_wires(netlist_text, list(ARRAY_WIRES.values()))
    estimates = top_estimates(list(TOP_WIRES.values()))
    return {**deck_values(ARRAY_WIRES, wires), **deck_values(TOP_WIRES, estimates)}


def timing_runs(folder, header, netlist, vdd, loads):
    """(t_wl, t_rwl, t_sae) of the timing run in each mode, keyed by the mode's figure suffix."""
    timings = {}
    for chain, (suffix, _mode) in enumerate(MODES):
        run_ngspice(folder, f"tran_model_timing{suffix}",
                    filled_deck(TIMING_DECK, header, netlist, {**loads, "chain": chain}))

        # move each mode's waves aside, so a run that writes none cannot pass the other's
        waves_file = folder / f"model_timing{suffix or '_replica'}.dat"
        (folder / "model_timing.dat").replace(waves_file)
        time, waves = load_waves(waves_file, TIMING_WAVES)
        timings[suffix] = read_timing(time, waves, vdd)
    return timings


def measure_parameters(folder, header, netlist, vdd, loads):
    """The model's parameters at this corner, and the timing run's SAE time in the replica mode."""
    run_ngspice(folder, "dc_replica_trip", filled_deck(TRIP_DECK, header, netlist))
    _sweep, waves = load_waves(folder / "replica_trip.dat", TRIP_WAVES)
    v_m = trip_point(waves["rrbl"], waves["det"], vdd)
    print(f"trip run: the detector trips at RRBL {v_m:.4f} V ({v_m / vdd:.3f} VDD)")

    timings = timing_runs(folder, header, netlist, vdd, loads)
    t_wl, t_rwl, t_sae = timings[""]
    print(f"timing run, replica mode: RWL {t_wl:.4f} ns, RRWL {t_rwl:.4f} ns and SAE {t_sae:.4f} ns after CLK")
    chain_wl, _chain_rwl, t_sae_chain = timings["_chain"]
    print(f"timing run, delay-chain mode: RWL {chain_wl:.4f} ns and SAE {t_sae_chain:.4f} ns after CLK")

    column_loads = {name: loads[name] for name in COLUMN_LOADS}
    run_ngspice(folder, "tran_model_column", filled_deck(COLUMN_DECK, header, netlist, column_loads))
    time, waves = load_waves(folder / "model_column.dat", COLUMN_WAVES)
    i_read, c_rbl = read_column(time, waves, vdd)
    print(f"column run: read port {i_read:.3f} uA into {c_rbl:.3f} fF")
    i_replica, c_rrbl = replica_discharge(time, waves, vdd)
    print(f"column run: {REPLICA_ON_PORTS} replica ports {i_replica:.3f} uA ({i_replica / REPLICA_ON_PORTS:.3f} uA "
          f"a port) into {c_rrbl:.3f} fF, VDD to {REPLICA_END_SHARE:g} VDD")
    delays = sense_delays(time, waves, vdd)
    for dv, sense, output in delays:
        print(f"sense run: {dv * 1e3:.0f} mV decides in {sense:.4f} ns, Q follows in {output:.4f} ns")
    t0, tau, residual = fit_sense(delays, vdd)
    print(f"sense fit: t_0 {t0:.4f} ns, tau {tau:.4f} ns, worst residual {residual * 1e3:.1f} ps")
    t_q = float(np.mean([output for _dv, _sense, output in delays]))

    fall = replica_fall_ns(c_rrbl, vdd, v_m, REPLICA_ON_PORTS, i_read)
    t_det = detector_ns(t_sae, t_rwl, c_rrbl, vdd, v_m, REPLICA_ON_PORTS, i_read)
    print(f"replica: RRBL reaches V_M {fall:.4f} ns after RRWL, which leaves t_det {t_det:.4f} ns")
    parameters = Parameters(t_wl, i_read, c_rbl, t0, tau, vdd, t_q, t_rwl, c_rrbl, v_m, t_det, REPLICA_ON_PORTS,
                            t_sae_chain)
    return parameters, t_sae


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model not built: environment: {error}", file=sys.stderr)
        return 2
    print(f"corner {corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C, VDD {vdd} V")

    try:
        loads = wire_loads(netlist.read_text())
        parameters, t_sae = measure_parameters(folder, header, netlist, vdd, loads)
        figures = run_model(folder, parameters, vdd, model_sequence())
    except (SimulationError, NetlistError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model not built: {error}", file=sys.stderr)
        return 1

    for name, value in vars(parameters).items():
        print(f"{name} = {value:.6g}")
    print(f"t_sae_ns = {t_sae:.6g}")

    # the model must give the transistors' SAE time in both modes
    for measured, suffix in ((t_sae, ""), (parameters.t_sae_chain_ns, "_chain")):
        if abs(figures[f"model_sae{suffix}_ns"] - measured) > SAE_TOLERANCE_NS:
            print(f"model not built: its SAE time model_sae{suffix}_ns {figures[f'model_sae{suffix}_ns']:.4f} ns "
                  f"differs from the timing run's {measured:.4f} ns", file=sys.stderr)
            return 1

    for suffix, _mode in MODES:
        print(f"read_margin{suffix}_mv = {figures[f'model_margin{suffix}_mv']:.4f}")
    for sense, suffix in ((t_sae, ""), (parameters.t_sae_chain_ns, "_chain")):
        fall = bitline_fall_mv(sense, parameters.t_wl_ns, parameters.i_read_ua, parameters.c_rbl_ff, vdd)
        print(f"rbl_fall{suffix}_mv = {fall:.4f}")
    timed = {}
    for suffix, mode in MODES:
        errors = figures[f"model_errors{suffix}"]
        if figures[f"model_margin{suffix}_mv"] <= 0:
            print(f"model: in the {mode} mode the input difference at SAE does not cover the offset allowance, "
                  f"so Q is unknown, {errors:.0f} reads failed and no access time is given")
            continue
        if errors > 0:
            print(f"model not built: {errors:.0f} reads failed in the {mode} mode with a positive read margin, "
                  "see model_access.log", file=sys.stderr)
            return 1
        if not figures[f"model_access{suffix}_ns"] > 0:
            print(f"model not built: no read changed Q in the {mode} mode", file=sys.stderr)
            return 1
        timed[suffix] = figures[f"model_access{suffix}_ns"]
        print(f"t_access{suffix}_ns = {timed[suffix]:.4f}")

    # compare with the transistors where the agreement is judged
    if corner != "tt":
        print(f"model: the transistor access run is compared at tt only, not at {corner}")
        return 0
    # A model that misreads in either mode has already failed a row here, so the transistor run,
    # minutes long, is left out and the planted slips stay short.
    if len(timed) < len(MODES):
        print("model: a mode gave no access time, so the transistor access run is not compared")
        return 0
    try:
        transistor, margin = transistor_access_ns(folder, header, netlist, vdd)
    except (SimulationError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"transistor access not measured: {error}", file=sys.stderr)
        return 1
    print(f"transistor_access_ns = {transistor:.4f}")
    print(f"transistor_margin_mv = {margin:.4f}")
    print(f"access_error_pct = {access_error_pct(timed[''], transistor):.4f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["timing-deck"]:
        sys.stdout.write(timing_deck())
        sys.exit(0)
    if sys.argv[1:] == ["column-deck"]:
        sys.stdout.write(column_deck())
        sys.exit(0)
    if sys.argv[1:] == ["access-stimulus"]:
        sys.stdout.write(stimulus(access_cycles(), "sonde/model.py access-stimulus"))
        sys.exit(0)
    sys.exit(main())
