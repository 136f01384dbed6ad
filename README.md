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
| Read access, clock edge to last Q, 1.08 V | at most 5 ns | 3.26 ns | ss, 85 C | schematic |
| Sense amplifier offset sigma, 30 samples | at most 10 mV | 8.84 mV | ff | schematic |
| Clamped array supply in retention | at least 0.6 V | 0.643 V | ff, 1.08 V | schematic |
| Retention current, ff, 85 C, 1.32 V | at most 300 nA | 266 nA | ff, 1.32 V | schematic |
| Data after sleep and wake | at least 256 bits | 256 bits | every corner, both supplies | schematic |
| Hold SNM, 0.6 V, 85 C, mean - 3 sigma | at least 50 mV | 196 mV | fs | schematic |
| Hold SNM, 0.5 V, 85 C, mean - 3 sigma (stretch) | at least 40 mV | 153 mV | fs | schematic |
| Hold SNM over RMS latch noise, 0.6 V (.noise estimate) | at least 10 | 68 | fs, 85 C | schematic |
| Active power, 50 MHz, 1.2 V, tt, 27 C | at most 150 uW | 124 uW | tt | schematic |
| Word written just before sleep entry, read after wake | at least 16 bits | 16 bits | every corner | schematic |
| Write margin, every sample, sf, -40 C, 1.08 V | above 0 mV | 304 mV | sf | schematic |
| Write margin sigma over mean, sf, -40 C, 1.08 V | at most 0.2 | 0.063 | sf | schematic |
| Model against transistors, access time | at most 15% | not built | | |
| March C- controller bench, reset test, flow | 0 failures, 0 unknowns, no negative slack | not built | | |

All figures come from one `signoff run signoff/sonde_ram.toml` of this version, whose per-corner
values are in `build/signoff/sonde_ram/spec/values.csv` after a run. The write-margin rows and the
sleep-entry row are the project's own. Read access per corner at 1.08 V (ns, -40 C / 85 C): tt
2.32 / 2.69, ss 2.81 / 3.26, ff 1.91 / 2.29, sf 2.33 / 2.70, fs 2.30 / 2.72. VDDA in retention (V,
1.08 V / 1.32 V): tt 0.836 / 1.021, ss 0.783 / 0.980, ff 0.643 / 0.758, sf 0.785 / 0.979, fs
0.768 / 0.926.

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
| sa_offset | 150 | 15 s | 5 |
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
| `sonde/` | Measurements: butterfly SNM, PSD integration, latch noise, pattern, access and retention checks |
| `tests/` | Unit tests of the measurements, their input cases and the planted faults |
| `layout/` | The drawn bitcell, its tile and the array (`make layout` writes `build/gds/`), and the plot of the array |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `doc/` | Design review findings and design failures |
