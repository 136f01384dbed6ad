"""Latch noise against hold margin."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from sonde import psd, snm

NGSPICE_TIMEOUT_S = 600

NOISE_DECK = """\
* sonde-ram latch noise, input at {state}
.include {header}
.include {netlist}

* .noise needs the default sparse solver, because KLU breaks it
.option sparse

* array supply and input
Vvdda vdda 0 {{varray}}
Vinput source 0 dc {level} ac 1
Rinput source in 1k

* inverter loaded by its twin
XDRIVER in out vdda 0 sonde_bitcell_inverter
XTWIN out twin_out vdda 0 sonde_bitcell_inverter

.control
op
let output_level = v(out)
print output_level
noise v(out) vinput dec 20 1 100g
setplot noise1
let output_psd = onoise_spectrum * onoise_spectrum
wrdata {spectrum} output_psd
setplot noise2
print onoise_total
.endc

.end
"""

BUTTERFLY_DECK = """\
* sonde-ram latch noise, hold butterfly
.include {header}
.include {netlist}

* cell in hold, every line at VSS
Vvdda vdda 0 {{varray}}
XDUT 0 0 0 0 0 q qb vdda 0 sonde_bitcell

* forcing sources on the storage nodes
* The idle source is opened by raising its resistor to 1 Tohm between the sweeps.
Vforceq forceq 0 0
Rforceq forceq q 10
Vforceqb forceqb 0 0
Rforceqb forceqb qb 10

.csparam varray_end = {{varray}}

.control
alter rforceqb = 1e12
dc vforceq 0 $&varray_end 1m
wrdata {forced_q} v(q) v(qb)

alter rforceqb = 10
alter rforceq = 1e12
dc vforceqb 0 $&varray_end 1m
wrdata {forced_qb} v(qb) v(q)
.endc

.end
"""


class SimulationError(RuntimeError):
    pass


def noise_ratio(hold_margin, rms_values):
    """Return the hold margin over the larger RMS noise."""
    values = [float(value) for value in rms_values]
    if not values:
        raise ValueError("no RMS noise given")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"RMS noise must be finite and positive, got {values}")
    if not (math.isfinite(hold_margin) and hold_margin >= 0):
        raise ValueError(f"hold margin must be finite and not negative, got {hold_margin}")
    return hold_margin / max(values)


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"running ngspice on {deck.name}", flush=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            timeout=NGSPICE_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log.name}")
    for line in result.stdout.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise SimulationError(f"{deck.name}: {line.strip()}")
    return result.stdout


def printed_value(log, name, deck):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"{deck}: {name} was not printed")
    try:
        return float(match.group(1))
    except ValueError:
        raise SimulationError(f"{deck}: {name} = {match.group(1)} is not a number") from None


def state_noise(folder, header, netlist, varray, state, level):
    name = f"latch_noise_input_{state}"
    spectrum = f"{name}_psd.txt"
    text = NOISE_DECK.format(header=header, netlist=netlist, state=state.upper(), level=level,
                             spectrum=spectrum)
    log = run_ngspice(folder, name, text)
    if "Using SPARSE" not in log:
        raise SimulationError(f"{name}: the sparse solver was not used")

    # check the output sits at the opposite rail
    output_level = printed_value(log, "output_level", name)
    expected = varray if state == "vss" else 0.0
    if abs(output_level - expected) > 0.1 * varray:
        raise SimulationError(f"{name}: output at {output_level:.4g} V, not at the {expected:g} V rail")

    # integrate the spectrum
    frequency, density = psd.read_spectrum(folder / spectrum)
    rms = psd.rms_voltage(frequency, density)
    ngspice_total = printed_value(log, "onoise_total", name)
    print(f"input at {state.upper()}: output {output_level:.4f} V, RMS noise {rms * 1e3:.4f} mV "
          f"from 1 Hz to 100 GHz (ngspice onoise_total {ngspice_total:.4g})")
    return rms


def hold_margin(folder, header, netlist, varray):
    text = BUTTERFLY_DECK.format(header=header, netlist=netlist, forced_q=snm.FORCED_Q_FILE,
                                 forced_qb=snm.FORCED_QB_FILE)
    run_ngspice(folder, "latch_noise_butterfly", text)
    forced_q, qb_of_q = snm.read_sweep(folder / snm.FORCED_Q_FILE, varray)
    forced_qb, q_of_qb = snm.read_sweep(folder / snm.FORCED_QB_FILE, varray)
    lobes = snm.butterfly(forced_q, qb_of_q, forced_qb, q_of_qb)
    print(f"hold SNM: lobe Q=0 {lobes.lobe_q0 * 1e3:.2f} mV, lobe Q=1 {lobes.lobe_q1 * 1e3:.2f} mV")
    return lobes.worst


def main():
    # read the environment
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        varray = float(os.environ["SIGNOFF_VARRAY"])
    except (KeyError, ValueError) as error:
        print(f"latch noise not measured: environment: {error}", file=sys.stderr)
        return 2
    for path in (header, netlist):
        if not path.is_file():
            print(f"latch noise not measured: {path} is missing", file=sys.stderr)
            return 2
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C, "
          f"VDDA {varray:g} V")

    # simulate both states and the butterfly
    try:
        rms_values = [
            state_noise(folder, header, netlist, varray, "vss", "0"),
            state_noise(folder, header, netlist, varray, "vdda", "{varray}"),
        ]
        margin = hold_margin(folder, header, netlist, varray)
        ratio = noise_ratio(margin, rms_values)
    except (SimulationError, OSError, ValueError) as error:
        print(f"latch noise not measured: {error}", file=sys.stderr)
        return 1

    # report
    print("The noise figure is an estimate from .noise (small-signal noise at each held state, "
          "open latch), not a transient or periodic noise simulation.")
    print(f"worst hold SNM {margin * 1e3:.2f} mV over larger RMS noise {max(rms_values) * 1e3:.4f} mV")
    print(f"snm_to_noise = {ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
