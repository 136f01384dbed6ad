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
is still schematic. A real-number SystemVerilog model of the macro takes its read-path parameters
from block runs at each corner, and a March C- self-test controller on sg13g2_stdcell, placed in
front of the macro, is taken through the kit's OpenROAD flow. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 CLK EN WE A[3:0] SLEEP TSEL             D[15:0]
  |   |  |   |     |     |                  |
 +v---v--v---v-----v-----v+ WREN_B   +------v--------------+
 | control: kit flops for |--------->| write driver x16    |
 | EN WE A D SLEEP TSEL,  |          | (NOR2 pair)         |
 | enables, SAE source    |          +------+--------------+
 +-+-----+--------^----^--+                 | WBL, WBLB
   | A   | CLK    |last|DET          +------v--------------+---------+
 +-v---+ | +------+--+ |       RWL   |  8T array 16 x 16   | replica |
 |NAND-| +>|delay    | |       WWL   |  (VDDA)             | column  |
 |NOR  |   |chain    | |  ---------->|                     | (RRBL)  |
 |dec. |-->wordline drivers, RRWL -->+------+--------------+----+----+
 +-----+   (RWLEN, WWLEN)  |                | RBL x16           | RRBL
                           |         +------v--------------+----v----+
                           | PCH_B,  | RBL precharge, REF  | replica |
                           | SAE --->| node x16, StrongARM |  slice, |
                           |         | and NAND SR latch   | detector|
                           |         +------+--------------+----+----+
                           +--------------- | ----- DET --------+
 VDD -+-[PMOS header]-+- VDDA               |    VREF (1 pF MIM)
      +-[stack and    |                     Q[15:0]
      |  follower]----+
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
| Model read access against transistors, tt, 1.2 V, 27 C | at most 15% | 2.63% | tt | model and extracted array |
| Model read margin at SAE beyond the 75 mV offset allowance | at least 0 mV | 45 mV | every corner | model |
| Model read access, clock edge to last Q | at most 5 ns | 2.81 ns | ss | model |
| Self-test bench around the model: failed checks | 0 | 0 | | Verilator |
| Self-test reset test: outputs unknown after reset | 0 | 0 | | Icarus Verilog |
| Routed controller, worst setup slack, slow and fast, 5% derate | at least 0 ns | 11.33 ns | slow | OpenROAD |
| Routed controller, worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.128 ns | fast | OpenROAD |
| Routed controller, routing and antenna violations | 0 | 0 | | OpenROAD |

The write-margin rows, the sleep-entry row, the typical-corner offset row, the REF row, the clamp
mismatch row, the start-up row and the model's margin and access rows are the project's own. The hold SNM row of the tile alone holds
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

## Model

`rtl/sonde_ram_model.sv` has the macro's pins, with VREF, VDD and VSS as real numbers, and reads
like the equations of the read path. The selected wordline rises t_wl after CLK, the RBL of a
column that reads 0 falls as V_RBL(t) = VDD - I_read (t - t_wl) / C_RBL, SAE rises at t_sae, the
sense amplifier decides in t_sense = t_0 + tau ln(V_1 / dV) with dV the difference between RBL
and VREF at SAE, and Q follows t_q later. A read whose dV does not exceed the offset allowance
(75 mV, six times the offset sigma limit and the mean-offset bound) gives X on that bit.

The model bench (`python3 -m sonde.model`, a sign-off command) measures the parameters at its
corner in two ngspice runs of the listed blocks. `benches/tran_model_timing.sp` holds the control
block, the delay chain, the decoder, the 16 wordline drivers and the 16 precharge and sense
amplifier pairs that load PCH_B and SAE, with one row of cells on the timed wordline, and gives
t_wl and t_sae of a read after a read with every address bit changing.
`benches/tran_model_column.sp` discharges one column of 16 cells through one read port for I_read
and C_RBL, and fires three sense amplifiers at 40, 120 and 360 mV for t_0 and tau (V_1 = VDD) and
t_q into a Q load. Both decks carry the extracted RBL, REF and wordline capacitance. The bench
then runs the model through the access sequence in Icarus Verilog and, at tt only, the transistor
access deck of the whole macro, and prints `access_error_pct`, `t_access_ns` and `read_margin_mv`.
At the other corners it runs the block decks alone, about 35 s in all.

| Corner | t_wl | t_sae | I_read | C_RBL | t_0 | tau | t_q | Model access |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.211 ns | 1.653 ns | 48.9 uA | 40.7 fF | 0.263 ns | 0.027 ns | 0.081 ns | 2.061 ns |
| ss, 1.08 V, -40 C | 1.682 ns | 2.128 ns | 26.6 uA | 40.8 fF | 0.468 ns | 0.041 ns | 0.125 ns | 2.810 ns |
| ff, 1.32 V, 85 C | 0.994 ns | 1.421 ns | 72.8 uA | 40.7 fF | 0.185 ns | 0.022 ns | 0.060 ns | 1.720 ns |
| sf, 1.08 V, -40 C | 1.394 ns | 1.782 ns | 31.3 uA | 40.9 fF | 0.377 ns | 0.035 ns | 0.106 ns | 2.341 ns |
| fs, 1.08 V, 85 C | 1.570 ns | 2.145 ns | 37.2 uA | 40.9 fF | 0.320 ns | 0.035 ns | 0.101 ns | 2.643 ns |

At tt the transistors give 2.117 ns, so the model is 2.63% fast. The read margin is 45 mV at every
corner, set by a 1, whose RBL stays at VDD 120 mV above VREF. The planted slip in the control block
(SAE from the early tap) takes it to -109 mV at ss. `make model_random` runs the model through
100,000 random cycles against a reference memory (doc/records.rst).

## Self-test controller

`rtl/sonde_bist.sv` runs March C- (w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; r0) over the
16 words for each background 0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF, 801 cycles in all, and
holds a multiplexer that hands the macro's EN, WE, A and D to the controller while it is busy. It
starts on a rising edge of `bist_start`, compares Q at the edge after each read, and reports on
`bist_done` and a sticky `bist_fail`. The bist bench (`python3 -m sonde.bist`) runs a Verilator
testbench of six controllers, each around a copy of the model: the good one, and copies with a
stuck bit, two aliased words, a coupling inside one word, and two couplings between words on
bit 15, which is 0 in every background. It counts every step where the good lane's address,
operation or data differ from the reference sequence of `sonde/march.py`, every wrong verdict, and
every wrong bit of 64 reads through the functional leg with the controller idle. An Icarus test
holds reset with Q unknown and counts the outputs that are X or Z.

`flow/bist_flow.sh` takes the controller through the kit's stock OpenROAD flow on sg13g2_stdcell
at 50 MHz, with the slow and fast corners and a 5% derate, and times each corner alone on the
routed design. The routed block has 414 cells in 4567 um2 (150 um by 150 um die).

![Routed self-test controller](doc/bist_layout.png)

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
numpy, scipy, pytest, klayout and matplotlib (`.ci/run` installs them). The model, the self-test
benches and the flow need Icarus Verilog, Verilator, OpenROAD, Yosys, KLayout and
OpenROAD-flow-scripts under `$FLOW_HOME`. `make plots` draws the datasheet plots in `doc/` from the
sign-off run in `build/signoff`.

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
| pattern (67 cycles) | 5 | 20.0 min | 100.0 min | 45 |
| retention (2 ms settling, 21 cycles) | 10 | 8.3 min | 83.3 min | 30 |
| access (11 cycles) | 10 | 4.5 min | 45.2 min | 20 |
| sleep_entry (8 cycles) | 5 | 2.0 min | 9.8 min | 20 |
| power (22 cycles) | 1 | 4.9 min | 4.9 min | 20 |
| model (a command; the transistor access at tt) | 5 | 4.7 min at tt, 25 s elsewhere | 6.4 min | 15 |
| sa_offset (a command), and its planted fault | 155 and 30 | 2.9 s | 7.6 min | 5 |
| clamp, clamp_startup | 60, 5 | 6.5 s, 21 s | 8.2 min | 5, 10 |
| hold_snm, latch_noise, write_margin | 300, 10, 30 | 0.4 to 1 s | 3.3 min | 5 |
| bist (Verilator and Icarus) | 1 | 11 s | 0.2 min | 30 |
| bist_flow (OpenROAD, on every core) | 1 | 84 s of wall time | | 8 |

That `.ci/run` (commit 3853a26) took 36.7 minutes and 275 CPU minutes (16,380 s user and 115 s
system, from `/usr/bin/time`; it printed 273m0s and 1m55s itself), and both configurations ended
`SIGNOFF PASS`. The planted faults took 80 s on 8 cores. The run before the model, the self-test
controller and the flow were added, on commit 640f404, took 33.3 minutes and 248 CPU minutes with
the same transistor figures; in this one each pattern run took 10% longer and each retention run
7% longer, with the same figures. This is above the aim of 200 CPU minutes for CI, so a machine
with only 2 cores would need about 140 minutes, past the 120 after which CI is refused. The
pattern and retention runs take two thirds of it. `doc/simulation_time.rst` has the measurements
behind each choice of options and the cuts that were tried and failed. A later `.ci/run` on a
clean clone of commit f5796f8, whose runner also refuses an `.ic` on a missing node, gave the same
values in 37.2 minutes and 277 CPU minutes (16,484 s user and 134 s system).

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
| TSEL | input | SAE source, registered on CLK: 0 the replica bitline (normal use), 1 the fixed delay chain |
| VREF | input | Sense reference, VDD - 120 mV through its own source impedance |
| VDD, VSS | supply | 1.08 V to 1.32 V |

SLEEP and TSEL may change only in a cycle with EN = 0, and one rising CLK edge must follow each
change before it takes effect. The first access after SLEEP falls waits one full cycle (20 ns) from the
edge that registered it.

## Files

| Path | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE; `sonde_array.sp` is written by `sonde_array.py` |
| `benches/` | ngspice testbenches, one a behaviour, named by analysis; `*_stimulus.sp`, `initial_state.sp`, `tran_retention.sp`, the clamp decks and the model decks are written by the `sonde` modules (`make generated`) |
| `sonde/` | Measurements: butterfly SNM, PSD integration, latch noise, pattern, access, power and retention checks, sense amplifier offset and its extracted loads, the clamp benches, the crossing runs, the model bench and the self-test bench with its reference March C- sequence |
| `tests/` | Unit tests of the measurements, their input cases and the planted faults |
| `layout/` | The drawn bitcell, its tile and the array (`make layout` writes `build/gds/`), the plot of the array, and the own check of LU.b and the wide-line spacing |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `rtl/` | The real-number model and the self-test controller, SystemVerilog |
| `tb/` | Testbenches of the model (access sequence, random run) and of the controller (Verilator bench, Icarus reset test) |
| `flow/` | The controller's OpenROAD flow script, its configuration, constraints and picture |
| `doc/` | The datasheet and its plots (`plots.py` draws them from a sign-off run), design review findings, design failures, crossings, records, simulation time and the plot of the drawn array |
