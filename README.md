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

RESULTS_TABLE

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
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review findings and design failures |
