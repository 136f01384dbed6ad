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
periodic noise analysis).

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

Every figure below is from the schematic (transistors with estimated wire capacitance, no drawn
layout yet), simulated by the sign-off run named in the last column.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Checkerboard and inverse, 512 bits, typical | at least 512 | 512 bits | tt | schematic |
| Checkerboard and inverse, every corner | at least 512 | 512 bits | every corner | schematic |
| Read access, clock edge to last Q, 1.08 V | at most 5 ns | 3.25 ns | ss, 85 C | schematic |
| Sense amplifier offset sigma, 30 samples | at most 10 mV | 5.55 mV | ff | schematic, stand-in wires |
| Sense amplifier offset sigma, typical, 30 samples | at most 7.5 mV | 5.15 mV | tt | schematic, stand-in wires |
| REF against RBL, total capacitance | at most 0.3 fF | 0.084 fF | ff | schematic, stand-in wires |
| Clamped array supply in retention | at least 0.6 V | 0.643 V | ff, 1.08 V | schematic |
| Retention current, ff, 85 C, 1.32 V | at most 300 nA | 266 nA | ff, 1.32 V | schematic |
| Data after sleep and wake | at least 256 bits | 256 bits | every corner, both supplies | schematic |
| Hold SNM, 0.6 V, 85 C, mean - 3 sigma | at least 50 mV | 196 mV | fs | schematic |
| Hold SNM, 0.5 V, 85 C, mean - 3 sigma (stretch) | at least 40 mV | 153 mV | fs | schematic |
| Hold SNM over RMS latch noise, 0.6 V (.noise estimate) | at least 10 | 68 | fs, 85 C | schematic |
| Active power, 50 MHz, 1.2 V, tt, 27 C | at most 150 uW | 117 uW | tt | schematic |
| Word written just before sleep entry, read after wake | at least 16 bits | 16 bits | every corner | schematic |
| Write margin, every sample, sf, -40 C, 1.08 V | above 0 mV | 304 mV | sf | schematic |
| Write margin sigma over mean, sf, -40 C, 1.08 V | at most 0.2 | 0.063 | sf | schematic |
| Model against transistors, access time | at most 15% | not built | | |
| March C- controller bench, reset test, flow | 0 failures, 0 unknowns, no negative slack | not built | | |

The figures come from `signoff run signoff/sonde_ram.toml`, whose per-corner values are in
`build/signoff/sonde_ram/spec/values.csv` after a run. The sense amplifier was resized after that
run, so read access at every corner and the checkerboard and active power at tt were simulated
again with `signoff sim`. The other whole-macro figures are from the run before the change. The
three sense amplifier rows take their wire loads from the extracted array, which is not drawn
yet, so they were run on a stand-in with 3.9 fF on rbl0 and on ref0 (see Sense amplifier
offset). The write-margin rows, the sleep-entry row, the typical-corner offset row and the REF
row are the project's own.

Read access per corner at 1.08 V (ns, -40 C / 85 C): tt 2.32 / 2.67, ss 2.85 / 3.25, ff 1.90 /
2.23, sf 2.34 / 2.69, fs 2.29 / 2.67. Offset sigma and mean over 30 samples (mV): tt 5.15 / +1.03,
ss 5.00 / +2.14, ff 5.55 / -0.43, sf 5.02 / +1.64, fs 5.30 / +0.82. Over 100 samples at ff the
sigma is 5.90 mV and the mean -1.20 mV. VDDA in retention (V, 1.08 V / 1.32 V): tt 0.836 /
1.021, ss 0.783 / 0.980, ff 0.643 / 0.758, sf 0.785 / 0.979, fs 0.768 / 0.926.

## Running

The main job writes the checkerboard and its inverse to all 16 words and reads both back, on the
whole macro at the typical corner (about 30 minutes of CPU):

```
signoff sim signoff/sonde_ram.toml pattern --corner tt
```

The unit tests, the whole sign-off run and the list of open items:

```
make test
```

`make test` needs `signoff`, the project's sign-off command, with ngspice 45 and the IHP SG13G2
PDK under `$PDK_ROOT`. Its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which `make test` prints.
The Python measurements need numpy, scipy and pytest (`.ci/run` installs them).

### Sense amplifier offset

The offset bench is the command `python3 -m sonde.sa_offset`. It loads one column's RBL and REF
with the capacitance that the extraction gives rbl0 and ref0 of `sonde_array`, so it stops with
an error while the array in the netlist is the schematic, which has no capacitors. Each run is one
mismatch sample. The bench first simulates three reads (1, 0, 1) from a discharged column for the
settling, sense delay, kickback and energy figures. It then bisects the input difference nine
times between -60 mV and +60 mV, each trial a short transient from a precharged operating point,
which leaves the offset to 0.23 mV. A trial that ends undecided is run again with 20 ps steps,
because Gear's long steps can hold a latch balanced at its switching point. In this deck RBL
carries only the two read-port devices of each of its 16 cells, since the rest of a cell holds
fixed levels there. A second deck, `benches/ac_column_cap.sp`, gives the total
capacitance of RBL and REF in their column with the sense amplifier in reset, and the command
prints their difference as `ref_cap_mismatch_ff`.

| Figure | Meaning |
|---|---|
| `offset_mv` | RBL minus REF at which the decision changes |
| `rbl_settle_ns`, `ref_settle_ns` | First precharge to within 2 mV |
| `sense_fall_ns`, `sense_rise_ns` | SAE to Q at 60 mV of input, each read following a read |
| `kick_rbl_mv`, `kick_ref_mv`, `kick_diff_mv` | Input drop from SAE to the start of regeneration, mean of both reads |
| `sa_energy_fj` | Sense amplifier and output latch, one read and its reset |
| `rbl_cap_ff`, `ref_cap_ff`, `ref_cap_mismatch_ff` | Column capacitance at VDD - 120 mV and its difference |
| `rbl_wire_ff`, `ref_wire_ff` | Extracted wire loads that the decks were given |

Until the array is drawn, you can run the bench on a stand-in. Flatten the schematic array, add a
few `Cw<n> <net> <net> <farads>` lines on rbl0 and ref0, and write a copy of
`signoff/sonde_ram.toml` with a `[[cell]]` for `sonde_array` that sets `extracted` to that file.
signoff takes `extracted` only from a cell with a `layout`, whose GDS must hold a shape in its top
cell. Keep the stand-in and the copy under `build/`. Until the drawn array is in the netlist, the
three sense amplifier rows and the planted sense amplifier fault stand in `signoff/pending`. The
record over 100 samples at the worst corner runs outside CI:

```
make sa_offset_100 CONFIG=build/stand-in/sonde_ram.toml
```

## Simulation time

The whole-macro benches simulate about 4,000 PSP devices, every one at every time step. Every
transient sets TMAX and `trtol=1`. The decks that start from an operating point hold the low node
of every latch with `.ic` (`benches/initial_state.sp`), because a macro left to find its own
operating point starts its cells metastable and stalls when they resolve. Measured with
`signoff sim signoff/sonde_ram.toml BENCH --corner tt` on one ngspice thread:

| Bench | Runs in CI | CPU a run | Minutes allowed |
|---|---|---|---|
| pattern (67 cycles) | 5 | 21.6 min | 45 |
| retention (2 ms settling, 21 cycles) | 11 | 9 to 10 min | 30 |
| access (9 cycles) | 10 | 3.1 to 3.6 min | 20 |
| sleep_entry (8 cycles) | 5 | 2.6 min | 20 |
| power (22 cycles) | 1 | 7.2 min | 20 |
| sa_offset (a command) | 155 | 4 s | 5 |
| hold_snm, latch_noise, write_margin | 300, 10, 30 | 1 to 2 s | 5 |

The whole `signoff run`, the planted fault included, took 48.5 minutes on 8 cores and 347 CPU
minutes. The pattern run at tt took 21.6 CPU minutes with the trapezoidal rule and KLU, against
28.7 minutes with Gear.

Halving TMAX from 0.5 ns to 0.25 ns moved the access time at tt by 0.09% at -40 C
(2.1611 ns to 2.1630 ns) and by less than 0.01% at 85 C (2.5204 ns both).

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
| `sonde/` | Measurements: butterfly SNM, PSD integration, latch noise, pattern, access and retention checks, sense amplifier offset and its extracted loads |
| `tests/` | Unit tests of the measurements, their input cases and the planted faults |
| `layout/` | The drawn bitcell, its tile and the array (`make layout` writes `build/gds/`), and the plot of the array |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `doc/` | Design review findings and design failures |
