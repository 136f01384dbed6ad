# sonde-ram

sonde-ram is a 16-word by 16-bit SRAM hard macro on IHP SG13G2 for the always-on retention RAM of
a microcontroller. It reads and writes at 50 MHz from a 1.08 V to 1.32 V supply. In sleep a PMOS
header opens and a clamp holds the array supply VDDA at no less than 0.6 V, so the 256 bits are
kept at a small fraction of the active leakage from -40 C to 85 C.

Each row is one word, so a write drives every cell of its row and no cell is ever half-selected.
The cell is an 8T cell of sg13_lv devices: a 6T latch with its write port, and a two-transistor
read port that pulls a single-ended read bitline (RBL) without touching the storage nodes. Read
stability therefore equals hold stability, and the latch is sized for hold margin and leakage.
The retention margin is judged with a noise-aware figure: the worst hold SNM over the RMS noise of
the opened latch, integrated from 1 Hz to 100 GHz from `.noise` (an estimate, since ngspice has no
periodic noise analysis). The bitcell array is drawn and simulated as extracted, and the periphery
is still schematic.

## Block diagram

```
 CLK EN WE A[3:0] SLEEP                  D[15:0]
  |   |  |   |     |                        |
 +v---v--v---v-----v--+  WREN_B      +------v--------------+
 | control: kit flops |------------->| write driver x16    |
 | for EN WE A D and  |              | (NOR2 pair)         |
 | SLEEP, enables     |              +------+--------------+
 +--+------+----+-----+                     | WBL, WBLB
    | A    | CLK ^ early, last       +------v--------------+
 +--v----+ |   +-+-----------+ RWL   |  8T array 16 x 16   |
 | NAND- | +-->| delay chain | WWL   |  (VDDA)             |
 | NOR   |     +-------------+------>|                     |
 | decode|--> wordline drivers ----->+------+--------------+
 +-------+    (RWLEN, WWLEN)                | RBL x16
                                     +------v--------------+
                         PCH_B, SAE  | RBL precharge, REF  |
                         ----------->| node x16, StrongARM |<-- VREF (1 pF MIM)
                                     | and NAND SR latch   |
 VDD -+-[PMOS header]-+- VDDA        +------+--------------+
      +-[stack and    |                     |
      |  follower]----+                     Q[15:0]
          ^ registered SLEEP
```

## Results

Every figure below comes from the sign-off runs that `.ci/run` made on a clean clone of this version,
`signoff run signoff/sonde_ram.toml` (rows of the macro) or `signoff run signoff/sonde_array.toml`
(the drawn tile alone), on transistors in ngspice.
"Extracted array" means that the whole-macro run simulated the drawn 16 x 16 array as Magic
extracted it, while the periphery (decoder, drivers, sense amplifiers, control, power switch) is
still schematic with estimated wire loads. "Extracted tile" means the drawn cell with its tie
column. The per-corner values are in `build/signoff/sonde_ram/spec/values.csv` after a run.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Checkerboard and inverse, 512 bits, typical | at least 512 | 512 bits | tt | extracted array |
| Checkerboard and inverse, every corner | at least 512 | 512 bits | every corner | extracted array |
| Read access, clock edge to last Q, 1.08 V | at most 5 ns | 3.32 ns | ss, 85 C | extracted array |
| Sense amplifier offset sigma, 30 samples | at most 10 mV | 6.31 mV | ff | schematic, extracted wire loads |
| Sense amplifier offset sigma, typical, 30 samples | at most 7.5 mV | 5.41 mV | tt | schematic, extracted wire loads |
| REF against RBL, total capacitance | at most 0.3 fF | 0.098 fF | ff | schematic, extracted wire loads |
| Clamped array supply in retention | at least 0.6 V | 0.645 V | ff, 1.08 V | extracted array |
| Clamped array supply, mean - 3 sigma, 30 samples | at least 0.6 V | 0.632 V | ff, 1.08 V | schematic clamp, extracted array |
| Array supply after power-up in sleep | at least 0.6 V | 0.645 V | ff, 1.08 V | schematic clamp, extracted array |
| Retention current, ff, 85 C, 1.32 V | at most 300 nA | 246 nA | ff, 1.32 V | extracted array |
| Data after sleep and wake | at least 256 bits | 256 bits | every corner, both supplies | extracted array |
| Hold SNM, 0.6 V, 85 C, mean - 3 sigma | at least 50 mV | 193 mV | fs | extracted tile |
| Hold SNM, 0.5 V, 85 C, mean - 3 sigma (stretch) | at least 40 mV | 149 mV | fs | extracted tile |
| Hold SNM over RMS latch noise, 0.6 V (.noise estimate) | at least 10 | 73 | fs, 85 C | extracted tile, schematic inverter |
| Active power, 50 MHz, 1.2 V, tt, 27 C | at most 150 uW | 141 uW | tt | extracted array |
| Word written just before sleep entry, read after wake | at least 16 bits | 16 bits | every corner | extracted array |
| Write margin, every sample, sf, -40 C, 1.08 V | above 0 mV | 303 mV | sf | schematic cell |
| Write margin sigma over mean, sf, -40 C, 1.08 V | at most 0.2 | 0.063 | sf | schematic cell |
| Hold SNM of the drawn tile alone, 0.6 V, 85 C, mean - 3 sigma | at least 50 mV | 220 mV | tt | extracted tile (`sonde_array.toml`) |
| Model against transistors, access time | at most 15% | not built | | |
| March C- controller bench, reset test, flow | 0 failures, 0 unknowns, no negative slack | not built | | |

The write-margin rows, the sleep-entry row, the typical-corner offset row, the REF row, the clamp
mismatch row and the start-up row are the project's own. The hold SNM row of the tile alone holds
at the typical corner only, as its locked row asks.

Read access per corner at 1.08 V (ns, -40 C / 85 C): tt 2.37 / 2.72, ss 2.89 / 3.32, ff 1.95 /
2.29, sf 2.41 / 2.76, fs 2.36 / 2.74. The smallest RBL to REF difference at SAE is 120.4 mV, against
the 75 mV that six times the offset sigma limit and the 15 mV mean-offset bound need. A 1 read
right after writes of both data sits 22 to 23 mV above VDD at SAE, lifted by the precharge
release, so the write bitlines do not pull it down. Offset sigma over 30 samples (mV): tt 5.41,
ss 4.88, ff 6.31, sf 4.95, fs 5.58. VDDA in retention (V, 1.08 V / 1.32 V): tt 0.790 / 0.935, ss
0.798 / 0.968, ff 0.645 / 0.773, sf 0.774 / 0.905, fs 0.728 / 0.876. The clamp's VDDA over 30
samples at 1.08 V has mean - 3 sigma of 0.632 V at ff and 0.715 V at fs.

Active power rose from 124 uW to 141 uW when the array was drawn. The drawn read bitline carries
26 fF of wire and each wordline 17 to 19 fF, where 4 to 5 fF had been estimated. The VREF source
delivers 0.03 uW of it.

## Drawn array

The bitcell, a one-cell tile and the 16 x 16 array are drawn by `layout/sonde_array.py`, a
klayout.db script that `make layout` runs. It writes `build/gds/sonde_bitcell_tile.gds` and
`build/gds/sonde_array.gds`, which are built and never committed. The cell is 2.88 um by
2.885 um and is mirrored from row to row and from column to column. Both wordlines run on
Metal1 across the row. Each column carries seven Metal2 tracks (WBL, VSS, REF, VSS, RBL, VSS,
WBLB), so RBL and its reference line REF each have a VSS shield on both sides at the same space
and extract alike. Tap columns with a substrate tie and an NWell tie stand at both array edges
and after column 7. The array measures 47.88 um by 46.16 um on its cell and tap pitch, and
48.08 um by 46.76 um (2248 um2) with its edge shapes.

| Figure | Value |
|---|---|
| Extracted wire capacitance of rbl0, ref0 | 25.98 fF, 26.10 fF |
| Wordline wire capacitance (RWL, WWL) | 19.1 fF, 16.5 fF |
| DRC of the tile and the array (kit's KLayout deck) | 0 errors |
| LVS of the tile and the array | match, 8 and 2048 devices |
| Largest distance from N+ to a substrate tie (LU.b, own script) | 11.61 um (at most 20) |
| Lines wider than the M1.e, M2.e to M5.e, M*.f and TM2.bR widths (own script) | none drawn |

![Drawn array](doc/sonde_array.png)

`layout/check_rules.py` measures LU.b and the wide-line spacing rules on the GDS with its own
code, as a second opinion beside the kit's deck, and `make test` runs it on both cells. The
drawn cell is judged alone as the tile, with a tie column beside it, in
`signoff/sonde_array.toml`. In `signoff/sonde_ram.toml` the tile and the array carry their layout
key, so every whole-macro run simulates the extracted array and the hold SNM rows the extracted
tile. The rest of the macro is still schematic with estimated wire loads.

## Running

Build the drawn cells first, then run any bench while you design:

```
make layout
signoff sim signoff/sonde_ram.toml pattern --corner tt
```

The pattern run at tt takes 17 to 18 CPU minutes. The unit tests, the layout and its own rule
check, both sign-off runs and the list of open items:

```
make test
```

`make test` needs `signoff`, the project's sign-off command, with ngspice 45, Magic, netgen and
the IHP SG13G2 PDK under `$PDK_ROOT`. It runs `signoff run signoff/sonde_array.toml` and then
`signoff run signoff/sonde_ram.toml`, and the last line of each run is its verdict. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`, which `make test` prints at the end. The Python measurements and tests need
numpy, scipy, pytest and klayout (`.ci/run` installs them).

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
that the sign-off corners leave out, and writes `doc/crossings.rst`. Four crossings run at once
on two cores each; the last whole run took 24 minutes and 122 CPU minutes on 8 cores. It is not
part of CI. `python3 -m sonde.crossings --bench clamp_startup` reruns some benches alone at every
crossing, and their rows replace those of the whole run in the table.

### Sense amplifier offset

The offset bench is the command `python3 -m sonde.sa_offset`. It loads one column's RBL and REF
with the capacitance that the extraction gives rbl0 and ref0 of `sonde_array`, so it stops with
an error when the array in the netlist is the schematic, which has no capacitors. Each run is one
mismatch sample. The bench first simulates three reads (1, 0, 1) from a discharged column for the
settling, sense delay, kickback and energy figures. It then bisects the input difference nine
times between -60 mV and +60 mV, each trial a short transient from a precharged operating point,
which leaves the offset to 0.23 mV. A trial that ends undecided is run again with 20 ps steps,
because Gear's long steps can hold a latch balanced at its switching point. In this deck RBL
carries only the two read-port devices of each of its 16 cells, since the rest of a cell holds
fixed levels there. A second deck, `benches/ac_column_cap.sp`, gives the total capacitance of RBL
and REF in their column with the sense amplifier in reset, and the command prints their
difference as `ref_cap_mismatch_ff`.

| Figure | Meaning |
|---|---|
| `offset_mv` | RBL minus REF at which the decision changes |
| `rbl_settle_ns`, `ref_settle_ns` | First precharge to within 2 mV |
| `sense_fall_ns`, `sense_rise_ns` | SAE to Q at 60 mV of input, each read following a read |
| `kick_rbl_mv`, `kick_ref_mv`, `kick_diff_mv` | Input drop from SAE to the start of regeneration, mean of both reads |
| `sa_energy_fj` | Sense amplifier and output latch, one read and its reset |
| `rbl_cap_ff`, `ref_cap_ff`, `ref_cap_mismatch_ff` | Column capacitance at VDD - 120 mV and its difference |
| `rbl_wire_ff`, `ref_wire_ff` | Extracted wire loads that the decks were given |

The record over 100 samples at the worst corner runs outside CI with `make sa_offset_100`.

### Retention clamp

The clamp bench (`benches/tran_clamp.sp`, written by `sonde/clamp.py`) holds the power switch in
sleep with the extracted array as its load, starts from its operating point with each cell's low
node held, and runs 4 us. It gives no figure while VDDA still moves more than 2 mV or any cell node
is off its rail. The start-up bench ramps VDD and the registered SLEEP together from 0 V in 10 us
and reads VDDA after 1 ms. VDDA passes 0.6 V within 24 to 44 us at every corner but ss, -40 C,
where it takes 381 us. The ramps carry a point every 0.25 us and the run takes KLU, since without
them it stopped with a time step too small at three of the crossings.

## Simulation time

The whole-macro benches simulate about 3,800 PSP devices and the extracted array's 8,457
capacitors. The runs that judge a function (pattern, retention, sleep entry) take Gear and the
default trtol, and power takes reltol=2e-3 as well, because it is an average. The access run
measures a time, so it keeps trtol=1. The decks that start from an operating point hold the low
node of every latch with `.ic` (`benches/initial_state.sp`), because a macro left to find its own
operating point starts its cells metastable and stalls when they resolve. The CPU time of each run
below is its wall time in the sign-off run of `.ci/run` on a clean clone (8 cores, one ngspice
thread each):

| Bench | Runs in CI | CPU a run | CPU in all | Minutes allowed |
|---|---|---|---|---|
| pattern (67 cycles) | 5 | 18.2 min | 90.8 min | 45 |
| retention (2 ms settling, 21 cycles) | 10 | 7.8 min | 77.7 min | 30 |
| access (11 cycles) | 10 | 4.6 min | 45.6 min | 20 |
| sleep_entry (8 cycles) | 5 | 1.8 min | 9.1 min | 20 |
| power (22 cycles) | 1 | 4.6 min | 4.6 min | 20 |
| sa_offset (a command), and its planted fault | 155 and 30 | 2.9 s | 7.4 min | 5 |
| clamp, clamp_startup | 60, 5 | 6.4 s, 22 s | 8.2 min | 5, 10 |
| hold_snm, latch_noise, write_margin | 300, 10, 30 | 0.4 to 1 s | 3.0 min | 5 |

That `.ci/run` took 33.3 minutes and 248 CPU minutes (14,814 s user and 91 s system, from
`/usr/bin/time`; it printed 246m54s and 1m31s itself), of which the sign-off of the macro's rows
took 32.7 minutes and that of the drawn tile and array under one. An earlier `.ci/run` on a clean
clone, with the same figures, took 247 CPU minutes. This is above the aim of 200 CPU minutes for
CI, so a machine with only 2 cores would need about 125 minutes, past the 120 after which CI is
refused. The pattern and retention runs take two thirds of it. `doc/simulation_time.rst` has the measurements behind
each choice of options and the cuts that were tried and failed.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Rising edge registers EN, WE, A, D and SLEEP and starts the access |
| EN | input | 1 starts a read or a write in this cycle |
| WE | input | 1 writes D into word A, 0 reads word A |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, held until the next read |
| SLEEP | input | 1 opens the header and blocks every access (retention), registered on CLK |
| VREF | input | Sense reference, VDD - 120 mV through its own source impedance |
| VDD, VSS | supply | 1.08 V to 1.32 V |

SLEEP may change only in a cycle with EN = 0, and one rising CLK edge must follow each change
before it takes effect. The first access after SLEEP falls waits one full cycle (20 ns) from the
edge that registered it.

## Files

| Path | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE; `sonde_array.sp` is written by `sonde_array.py` |
| `benches/` | ngspice testbenches, one a behaviour, named by analysis; `*_stimulus.sp`, `initial_state.sp` and `tran_retention.sp` are written by the `sonde` modules (`make generated`) |
| `sonde/` | Measurements: butterfly SNM, PSD integration, latch noise, pattern, access, power and retention checks, sense amplifier offset and its extracted loads, the clamp benches, and the crossing runs |
| `tests/` | Unit tests of the measurements, their input cases and the planted faults |
| `layout/` | The drawn bitcell, its tile and the array (`make layout` writes `build/gds/`), the plot of the array, and the own check of LU.b and the wide-line spacing |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `doc/` | Design review findings, design failures, crossings, simulation time and the plot of the drawn array |
