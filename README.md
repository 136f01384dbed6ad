# sonde-ram

sonde-ram is a 16-word by 16-bit SRAM hard macro on IHP SG13G2 for the always-on retention RAM of
a microcontroller. It reads and writes at 50 MHz from a 1.08 V to 1.32 V supply. In sleep a PMOS
header opens and a clamp holds the array supply VDDA at no less than 0.6 V, so the 256 bits are
kept at a small fraction of the active leakage from -40 C to 85 C. The periphery that holds no
state in sleep sits on a gated supply (VDDP) behind a thick-oxide header, so the whole macro draws
about 350 nA from its supply pins in sleep at the fast corner, 85 C and 1.32 V.

Each row is one word, so a write drives every cell of its row and no cell is ever half-selected.
The cell is an 8T cell of sg13_lv devices: a 6T latch with its write port, and a two-transistor
read port that pulls a single-ended read bitline (RBL) without touching the storage nodes. Read
stability therefore equals hold stability, and the latch is sized for hold margin and leakage.
The retention margin is judged with a noise-aware figure: the worst hold SNM over the RMS noise of
the opened latch, integrated from 1 Hz to 100 GHz from `.noise` (an estimate, since ngspice has no
periodic noise analysis). The sense amplifiers fire when a replica bitline, discharged by six read
ports at once, crosses a detector's trip point, so the bitline swing at the decision follows the
cell's read current over the corners, and a fixed delay chain remains as a second timing mode
(pin TSEL). The bitcell array with its replica column is drawn and simulated as extracted, and the
periphery is still schematic. A real-number SystemVerilog model of the macro takes its read-path parameters
from block runs at each corner, and a March C- self-test controller on sg13g2_stdcell, placed in
front of the macro, is taken through the kit's OpenROAD flow. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 CLK EN WE A[3:0] SLEEP TSEL             D[15:0]
  |   |  |   |     |     |                  |
 +v---v--v---v-----v-----v+ SLEEP_R  +------v--------------+
 | control: kit flops for |--------->| write driver x16    |
 | EN WE A D TSEL, SAE    |          | (NOR2 pair)         |
 | source; SLEEP on VDD   |          +------+--------------+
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
      +-[hv header, 240 um]--- VDDP: control, delay chain, decoder, wordline
      |                        and write drivers, sense amplifiers, replica
      +-[hv header, 40 um]---- VDDPRE: RBL and RRBL precharge, detector
      +----------------------- sleep control, output latches, precharge N-well
          ^ registered SLEEP opens all three headers
```

## Results

Every figure below comes from the sign-off runs that `.ci/run` made on a clean clone of this version,
`signoff run signoff/sonde_ram.toml` (rows of the macro) or `signoff run signoff/sonde_array.toml`
(the drawn tile alone), on transistors in ngspice.
"Extracted array" means that the whole-macro run simulated the drawn 16 x 16 array as Magic
extracted it, while the periphery (decoder, drivers, sense amplifiers, replica slice, control,
power switch) is still schematic with estimated wire loads. Every whole-macro row runs in the
replica mode (TSEL = 0) unless it names the delay-chain mode. "Extracted tile" means the drawn cell with its tie
column. The per-corner values are in `build/signoff/sonde_ram/spec/values.csv` after a run.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Checkerboard and inverse, 512 bits, typical (not measured, see below) | at least 512 | no figure | tt | extracted array |
| Checkerboard and inverse, every corner (measured at ff and sf only, see below) | at least 512 | 512 bits | ff, sf | extracted array |
| Read access, clock edge to last Q, 1.08 V | at most 5 ns | 3.46 ns | ss, 85 C | extracted array |
| Sense amplifier offset sigma, 30 samples | at most 10 mV | 6.33 mV | ff | schematic, extracted wire loads |
| Sense amplifier offset sigma, typical, 30 samples | at most 7.5 mV | 5.44 mV | tt | schematic, extracted wire loads |
| REF against RBL, total capacitance | at most 0.3 fF | 0.098 fF | ff | schematic, extracted wire loads |
| Clamped array supply in retention | at least 0.6 V | 0.646 V | ff, 1.08 V | extracted array |
| Clamped array supply, mean - 3 sigma, 30 samples | at least 0.6 V | 0.633 V | ff, 1.08 V | schematic clamp, extracted array |
| Array supply after power-up in sleep | at least 0.6 V | 0.6465 V | ff, 1.08 V | schematic clamp, extracted array |
| Array supply after power-up in sleep, 1.32 V, -40 C | at least 0.6 V | 0.912 V | ff | schematic clamp, extracted array |
| Lowest array supply over 40 us of sleep entered 2 us after power-up | at least 0.6 V | 0.654 V | ff, 1.08 V | schematic clamp, extracted array |
| Retention current, ff, 85 C, 1.32 V | at most 300 nA | 246 nA | ff, 1.32 V | extracted array |
| Data after sleep and wake | at least 256 bits | 256 bits | every corner, both supplies | extracted array |
| Sleep current at the VDD and VREF pins, ff, 85 C, 1.32 V | at most 400 nA | 350.9 nA | ff, 1.32 V | extracted array |
| Retention current, mean + 3 sigma, 30 samples, ff, 85 C, 1.32 V (not met, pending) | at most 300 nA | 322.7 nA | ff, 1.32 V | schematic clamp, extracted array |
| VDDP over VDD before the first access after wake, ss, -40 C, 1.08 V | at least 0.98 | 1.000 | ss | extracted array |
| Largest unselected wordline over VDD through sleep and a forced wake | at most 0.1 | 0.021 | ff, 1.32 V | extracted array |
| Q bits held through sleep and a forced wake | at least 16 | 16 | every corner, both supplies | extracted array |
| Hold SNM, 0.6 V, 85 C, mean - 3 sigma | at least 50 mV | 193 mV | fs | extracted tile |
| Hold SNM, 0.5 V, 85 C, mean - 3 sigma (stretch) | at least 40 mV | 149 mV | fs | extracted tile |
| Hold SNM over RMS latch noise, 0.6 V (.noise estimate) | at least 10 | 73 | fs, 85 C | extracted tile, schematic inverter |
| Active power, 50 MHz, 1.2 V, tt, 27 C | at most 150 uW | 111.2 uW | tt | extracted array |
| Same, with 30 uW kept for the drawn periphery's wires | at most 120 uW | 111.2 uW | tt | extracted array |
| Word written just before sleep entry, read after wake (not run at ss) | at least 16 bits | 16 bits | tt, ff, sf, fs | extracted array |
| Q bits held through that write, sleep entry and wake (not run at ss) | at least 16 bits | 16 bits | tt, ff, sf, fs | extracted array |
| Fall of a 0-reading RBL at SAE, replica testbench | at least 195 mV | 363.9 mV | sf | schematic read path, extracted wire loads |
| Same, mean - 3 sigma, 30 samples | at least 195 mV | 309.0 mV | sf | schematic read path, extracted wire loads |
| Fall of a 0-reading RBL at SAE, whole macro, 1.08 V | at least 195 mV | 362.7 mV | sf, 85 C | extracted array |
| RRBL against RBL, capacitance over the top fifth of the swing | at most 2 fF | 1.08 fF | sf | schematic slice, extracted wire loads |
| Read access in the delay-chain mode, ss, 85 C, 1.08 V | at most 5 ns | 3.46 ns | ss | extracted array |
| Bits read on both sides of a TSEL change, ss, 85 C, 1.08 V | at least 80 | 80 | ss | extracted array |
| Replica-mode access less delay-chain access, ss, 85 C, 1.08 V | at most 0.2 ns | -0.02 ns | ss | extracted array |
| Write margin, every sample, sf, -40 C, 1.08 V | above 0 mV | 303 mV | sf | schematic cell |
| Write margin sigma over mean, sf, -40 C, 1.08 V | at most 0.2 | 0.063 | sf | schematic cell |
| Hold SNM of the drawn tile alone, 0.6 V, 85 C, mean - 3 sigma | at least 50 mV | 220 mV | tt | extracted tile (`sonde_array.toml`) |
| Model read access against transistors, tt, 1.2 V, 27 C | at most 15% | 5.95% | tt | model and extracted array |
| Model read margin at SAE beyond the 75 mV offset allowance | at least 0 mV | 45 mV | every corner | model |
| Same, delay-chain mode | at least 0 mV | 45 mV | every corner | model |
| Model read access, clock edge to last Q | at most 5 ns | 3.05 ns | ss | model |
| Self-test bench around the model: failed checks | 0 | 0 | | Verilator |
| Self-test reset test: outputs unknown after reset | 0 | 0 | | Icarus Verilog |
| Routed controller, worst setup slack, slow and fast, 5% derate | at least 0 ns | 11.33 ns | slow | OpenROAD |
| Routed controller, worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.128 ns | fast | OpenROAD |
| Routed controller, routing and antenna violations | 0 | 0 | | OpenROAD |

In the CI run of commit 8104b69 four whole-macro runs stopped with "timestep too small" on VREF
and gave no figures: the pattern runs at tt, fs and ss and the sleep entry run at ss, each 1 to
3 ns after a rising clock edge. That run ended SIGNOFF FAIL for them, because the typical pattern
row was not yet listed. Their rows stand in `signoff/pending`, and the design failure notes record
what was tried ("Pattern and retention runs stopped on VREF with 0.6 um precharge devices"). The
same decks stop at the same time to the picosecond in every rerun. Before the clamp's gate preset
(CI run of commit 8296173) the pattern runs at tt and fs went through and read their 512 bits,
and the retention run at sf, 1.08 V stopped instead.

The write-margin rows, the sleep-entry rows, the typical-corner offset row, the REF row, the clamp
rows but the locked retention supply, both start-up rows, the sleep entry after power-up, the
sleep-current and wake rows, the second active power row, the replica and timing-mode rows and the
model's margin and access rows are the project's own. The retention current over mismatch is not
met, and stands in `signoff/pending` with its three recorded attempts. The hold SNM row of the tile
alone holds at the typical corner only, as its locked row asks.

Read access per corner at 1.08 V in the replica mode (ns, -40 C / 85 C): tt 2.64 / 2.78, ss 3.34 /
3.46, ff 2.10 / 2.27, sf 2.66 / 2.80, fs 2.64 / 2.79. The smallest RBL to REF difference at SAE is
124.5 mV, set by a 1, against the 75 mV that six times the offset sigma limit and the 15 mV
mean-offset bound need. A 0-reading RBL has fallen 363 to 477 mV at SAE. A 1 read right after
writes of both data sits 26 to 30 mV above VDD at SAE, lifted by the precharge release. Offset
sigma over 30 samples (mV): tt 5.44, ss 4.84, ff 6.33, sf 4.95, fs 5.59. VDDA in retention (V,
1.08 V / 1.32 V): tt 0.790 / 0.935, ss 0.798 / 0.968, ff 0.646 / 0.774, sf 0.774 / 0.905, fs
0.728 / 0.876. The clamp's VDDA over 30 samples at 1.08 V has mean - 3 sigma of 0.633 V at ff and
0.715 V at fs.

Active power rose from 124 uW to 141 uW when the array was drawn, and to 149.1 uW with the replica
read and the wire estimates on the drawn pitch. It is now 111.2 uW. A split of the power deck by
each block's own supply branch (`make power_breakdown`, outside CI) showed the control block
taking half of it, 1548 fJ a cycle, of which the 16 write data registers took 612 fJ. They now
take their clock from a clock gate that EN and WE open, the write bitlines hold the registered
data between writes, and the write driver's pull-up is narrower. With the periphery on VDDP
(commit fec9a82, which still had narrower precharge devices and a narrower sense amplifier pair) a
write cycle drew 1744 fJ and a read cycle 2441 fJ: control 945 fJ, sense amplifiers 481 fJ,
precharge 192 fJ, write drivers 183 fJ, sleep control (the PCH_B driver) 98 fJ and the rest
195 fJ, averaged over the cycles. The precharge and sense amplifier are back at their earlier
sizes (see the design failure notes, "Pattern and retention runs stopped on VREF with 0.6 um
precharge devices"). The table by block is in the datasheet.

## Timing modes

The sense amplifiers decide when SAE rises, and the registered pin TSEL chooses what raises it.
In the replica mode (TSEL = 0, for normal use and for every row above) a replica bitline times
SAE, so the read bitline swing at the decision follows the cell's read current over process,
supply and temperature. In the delay-chain mode (TSEL = 1) the last tap of the fixed inverter
chain times it, as it did before the replica was added. The chain's early tap sets the wordline
enable in both modes, and SAE is that enable AND the chosen source, so SAE falls when CLK falls in
either mode.

The replica column (see Drawn array) holds 16 read ports on RRBL. In rows 0 to 5 the storage gate
is tied high and the read gate is on the replica wordline RRWL, which a copy of the wordline driver
raises from the wordline enable in every read. In the other ten rows the read gate is at VSS, as
in an unselected row. The replica slice below the column (`cells/sonde_replica_slice.sp`) holds
the precharge and sleep discharge of an RBL, a copy of the sense amplifier's input device on RRBL,
ten read-port gates on RRWL so that it carries the 16 gates of a real wordline, and the detector,
one inverter whose output DET rises as RRBL falls through its trip point V_M. Six ports discharge
RRBL about six times as fast as one cell discharges its RBL, so when RRBL reaches V_M a 0-reading
RBL has fallen about a sixth as far, and the detector and SAE gate add the rest of the swing. Six
ports were chosen because four left the replica mode 0.29 ns later than the delay chain at ss in
the replica testbench, against a budget of 0.2 ns (see the design failure notes, "Replica mode
slower than the delay chain at ss").

The replica testbench (`python3 -m sonde.replica`, a sign-off command) simulates this read path on
its own: the replica column as 16 schematic replica cells, the slice, the SAE gate of the control
block, one read column of 16 cells with its precharge and sense amplifier, the two wordline drivers,
the loads of the other 15 columns on RWLEN, SAE and PCH_B, and the extracted capacitance of RBL,
REF, RWL, RRBL and RRWL. It takes V_M from a DC sweep of the slice, times one read of a 0 from the
wordline enable, and averages the capacitance of RRBL and of RBL over the top fifth of the swing.
It prints the fall of the 0-reading RBL below VDD 20 ps before SAE crosses VDD/2, the figure that
`replica_fall` holds at every corner and `replica_fall_mismatch` over 30 samples at sf.

| Corner | V_M | RRWL to V_M | Detector and SAE gate | SAE after RWL | Fall at SAE, testbench | Fall at SAE, whole macro, -40 C / 85 C | C_RRBL / C_RBL |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.668 V | 0.128 ns | 0.251 ns | 0.394 ns | 449.5 mV | 422.6 / 407.5 mV | 42.40 / 41.39 fF |
| ss, 1.08 V, -40 C | 0.570 V | 0.231 ns | 0.410 ns | 0.667 ns | 415.6 mV | 432.2 / 421.2 mV | 42.48 / 41.44 fF |
| ff, 1.32 V, 85 C | 0.766 V | 0.083 ns | 0.176 ns | 0.269 ns | 444.4 mV | 405.0 / 385.7 mV | 42.41 / 41.35 fF |
| sf, 1.08 V, -40 C | 0.620 V | 0.173 ns | 0.325 ns | 0.514 ns | 363.9 mV | 376.1 / 362.7 mV | 42.58 / 41.50 fF |
| fs, 1.08 V, 85 C | 0.572 V | 0.162 ns | 0.321 ns | 0.505 ns | 441.8 mV | 477.1 / 456.7 mV | 42.56 / 41.58 fF |

The whole-macro figures come from the access bench at 1.08 V and each temperature. RRWL carries
the 16 read gates of a real wordline but more wire (16.5 fF in the column and an estimated 9.2 fF
from its driver beside the control block), so it rises from 10 to 90% in 0.16 ns at tt against
0.13 ns for RWL, which delays SAE a little and errs on the safe side. Over 30
mismatch samples of the replica ports, the detector, the read column and the gates at sf, the fall
has a mean - 3 sigma of 309 mV, against the 195 mV that a 0 needs. The detector and SAE gate take
0.18 to 0.41 ns, just above their budget of 0.4 ns at ss, so about two thirds of the time from RWL
to SAE does not track the cell.

The access_modes run reads in both modes on the whole macro at ss, 85 C, 1.08 V, with TSEL raised
in an idle cycle between them. The replica mode reads in 3.442 ns and the delay-chain mode in
3.460 ns, and all 80 bits read on both sides of the change are right. At the other corners the model bench compares the modes from its block runs: the delay
chain leaves 304 mV of fall at ss and 813 mV at ff, the replica 392 to 481 mV at every corner. At
ss, -40 C the replica mode reads in 3.34 ns, and the model puts its own two modes 0.20 ns
apart there. The 0.2 ns budget is held at ss, 85 C, where the access row is tightest.

![Fall of a 0-reading RBL at SAE](doc/sense_fall.png)

## Sleep and the gated periphery

A microcontroller reads its retention RAM's sleep current at the VDD pin, so what the periphery
leaks in sleep counts as much as the array. The periphery that holds no state in sleep sits on
VDDP, a rail behind a 240 um sg13_hv_pmos header: the EN, WE, A, D and TSEL registers, the clock
buffers and enable gates, the SAE gate, the delay chain, the decoder, the wordline and write
drivers, the sense amplifiers with their output inverters, and the replica column's storage gates.
The RBL and RRBL precharge and the detector have a second gated rail, VDDPRE, behind a 40 um
header, because the clock tree's current at the rising edge pulls VDDP down by up to 180 mV at ss
just as the precharge releases, and RBL would take that level while REF is precharged from VREF
(see the design failure notes, "A 1 read 40 mV low with the precharge on VDDP"). The thick-oxide
device leaks 0.014 nA/um off at ff, 85 C, 1.32 V against 4.3 nA/um for sg13_lv_pmos.

On VDD stay the two SLEEP registers (`cells/sonde_sleep_register.sp`, a static flip-flop of
minimum lv devices that leaks 3.9 nA against 32 nA for sg13g2_dfrbp_1), the drivers of the header,
clamp, discharge, write driver and precharge gates, the 16 output latches (sized for leakage,
through their own pin VDDQ), and the precharge N-well, whose REF device has its source on VREF.
The write drivers take SLEEP_R from VDD, so the write bitlines are held low in sleep and while
VDDP rises, and between writes they hold the registered data. The second SLEEP register keeps the
read and write enables low through the cycle after wake, while the VDDP registers come up in any
state, and it holds every wordline at VSS through NMOS clamps in the wordline drivers, since the
drivers' NAND outputs lag VDDP as it rises.

| Sleep current at ff, 85 C, 1.32 V | Periphery on VDD (commit e73d080) | Periphery on VDDP |
|---|---|---|
| Array, through header and clamp | 246.3 nA | 246.3 nA |
| Blocks on VDD | 1470.2 nA | 99.9 nA |
| VDDP and VDDPRE headers, off | | 2.5 nA |
| VREF pin | 3.1 nA | 3.1 nA |
| Total at the VDD and VREF pins | 1719.7 nA | 351.8 nA |

Both columns come from the operating point of the sleeping macro (`make sleep_current`, the
`sleep_current` bench, the second column run before the power cut was merged, as was the plot
below); the retention run's settled window in the CI run of commit 8104b69 gives 350.9 nA,
and the project row `sleep_current` holds it to at most 400 nA. The array's own retention current
over mismatch is not met yet: the clamp bench gives 322.7 nA at mean + 3 sigma over 30 samples
against 300 nA, because VDDA rises 128 mV between the supplies with the bias chain's current
(`signoff/pending`).

The wake is checked in the retention run, so the gated periphery adds no whole-macro run. That
run starts asleep with VDDP at 0 V, holds it for 2 ms and wakes the macro. At the wake edge every
VDDP register is forced up, by switches on its latch nodes that open before CLK falls, as a write
of word 15 with all ones at 1.32 V and as a read of word 0 at 1.08 V. At every corner and both
supplies no unselected wordline rose above 0.021 VDD, Q held its preset until the first read, and
the 256 bits read back after wake. VDDP came within 2% of VDD 2.9 to 8.4 ns after the wake edge,
well before the first access edge, and the project row `wake_vddp` holds it at ss, -40 C,
1.08 V. With the second register bypassed
(`tests/faults/sleep_control_no_late_register.patch`) the forced write takes place in the wake
cycle and a write wordline rises to VDD.

![Sleep current against temperature](doc/sleep_current.png)

## Model

`rtl/sonde_ram_model.sv` has the macro's pins, with VREF, VDD and VSS as real numbers, and reads
like the equations of the read path. The selected wordline rises t_wl after CLK, the RBL of a
column that reads 0 falls as V_RBL(t) = VDD - I_read (t - t_wl) / C_RBL, SAE rises at t_sae, the
sense amplifier decides in t_sense = t_0 + tau ln(V_1 / dV) with dV the difference between RBL
and VREF at SAE, and Q follows t_q later. In the replica mode (TSEL = 0)
t_sae = t_rwl + C_RRBL (VDD - V_M) / (k I_read) + t_det, where RRWL rises t_rwl after CLK and k = 6
ports discharge RRBL to the detector's trip point V_M; in the delay-chain mode t_sae is the
chain's own figure. TSEL is registered like SLEEP, and a read on the edge that changes it, or with
TSEL unknown, gives X. A read whose dV does not exceed the offset allowance (75 mV, six times the
offset sigma limit and the mean-offset bound) gives X on that bit.

The model bench (`python3 -m sonde.model`, a sign-off command) measures the parameters at its
corner in ngspice runs of the listed blocks. A DC sweep of the replica slice
(`benches/dc_replica_trip.sp`) gives V_M. `benches/tran_model_timing.sp` holds the control
block, the delay chain, the decoder, the 16 wordline drivers, the 16 precharge and sense amplifier
pairs that load PCH_B and SAE, one row of cells on the timed wordline, and the replica path as the
macro has it. It starts from an operating point whose registers hold a read of row 5 and times one
read of row 10 at the next edge, so every address bit changes, once in each mode, for t_wl, t_rwl
and both t_sae. `benches/tran_model_column.sp` discharges one column of 16 cells through one read
port for I_read and C_RBL, discharges a replica column through its six ports from VDD to VDD/2 for
C_RRBL, and fires three sense amplifiers at 40, 120 and 360 mV for t_0 and tau (V_1 = VDD) and t_q
into a Q load. The decks carry the extracted RBL, REF, RRBL and wordline capacitance and the
top-level estimates. t_det is what the measured replica-mode t_sae leaves after t_rwl and the
replica's discharge, so the model gives the transistors' SAE time in both modes. The bench then runs
the model in Icarus Verilog through six access cycles (writes of 0xFFFF and 0x0000 and reads of 1
after 0 and 0 after 1 on every bit), an idle cycle that raises TSEL, and the same cycles again. At
tt only it runs the same six cycles on the whole macro in transistors, and prints
`access_error_pct`. It prints the read margin and the access time of each mode and the fall of a
0-reading RBL at SAE by the model's equation.

| Corner | t_wl | t_rwl | t_sae, replica / chain | I_read | C_RBL / C_RRBL | V_M | t_det |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.235 ns | 1.248 ns | 1.630 / 1.698 ns | 48.8 uA | 40.7 / 41.3 fF | 0.668 V | 0.307 ns |
| ss, 1.08 V, -40 C | 1.721 ns | 1.741 ns | 2.389 / 2.190 ns | 26.5 uA | 40.8 / 41.0 fF | 0.570 V | 0.516 ns |
| ff, 1.32 V, 85 C | 1.010 ns | 1.018 ns | 1.279 / 1.465 ns | 72.7 uA | 40.6 / 41.4 fF | 0.766 V | 0.208 ns |
| sf, 1.08 V, -40 C | 1.426 ns | 1.439 ns | 1.941 / 1.840 ns | 31.2 uA | 40.9 / 41.3 fF | 0.620 V | 0.401 ns |
| fs, 1.08 V, 85 C | 1.598 ns | 1.615 ns | 2.103 / 2.202 ns | 37.1 uA | 40.9 / 41.5 fF | 0.572 V | 0.394 ns |

| Corner | t_0 | tau | t_q | Fall at SAE, replica / chain | Model access, replica / chain |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.249 ns | 0.026 ns | 0.085 ns | 473 / 554 mV | 2.023 / 2.091 ns |
| ss, 1.08 V, -40 C | 0.446 ns | 0.040 ns | 0.132 ns | 433 / 304 mV | 3.054 / 2.855 ns |
| ff, 1.32 V, 85 C | 0.174 ns | 0.021 ns | 0.065 ns | 481 / 813 mV | 1.569 / 1.755 ns |
| sf, 1.08 V, -40 C | 0.359 ns | 0.033 ns | 0.116 ns | 392 / 316 mV | 2.487 / 2.386 ns |
| fs, 1.08 V, 85 C | 0.302 ns | 0.032 ns | 0.105 ns | 459 / 548 mV | 2.581 / 2.679 ns |

The model's t_det is larger than the replica testbench's, because the six ports carry less than
six times I_read while RRWL is still rising, and t_det takes up the difference. At tt the
transistors give 2.151 ns, so the model is 5.95% fast: its block runs have every block on VDD,
while in the macro the periphery sits on VDDP, which the clock edge pulls down. The read margin is 45 mV at every corner in
both modes, set by a 1, whose RBL stays at VDD 120 mV above VREF. The planted slip in the replica
slice (the detector reading RRWL) takes the replica mode's margin to -62.9 mV at sf and below zero
at every corner. The planted slip in the control block (SAE's delay-chain input on the early tap)
takes the delay-chain mode's margin to -33.4 mV at ss and below zero at ss and sf, while the fast
corners still read, because SAE cannot rise before the wordline enable. `make model_random` runs
the model through 100,000 random cycles, with TSEL changed in some idle cycles, against a
reference memory (doc/records.rst).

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

The bitcell, a one-cell tile and the 16 x 16 array with its replica column are drawn by
`layout/sonde_array.py`, a klayout.db script that `make layout` runs. It writes
`build/gds/sonde_bitcell_tile.gds` and `build/gds/sonde_array.gds`, which are built and never
committed. The cell is 2.88 um by 2.885 um and is mirrored from row to row and from column to
column. Both wordlines run on Metal1 across the row. Each column carries seven Metal2 tracks (WBL,
VSS, REF, VSS, RBL, VSS, WBLB), so RBL and its reference line REF each have a VSS shield on both
sides at the same space and extract alike. Tap columns with a substrate tie and an NWell tie stand
at both array edges, after column 7 and after column 15.

The replica column stands beyond the last tap column, at the far edge from the wordline drivers,
with a tap column of its own. Its cell is the bitcell's read port, drawn by the same code, with
the Metal1 and poly shapes that a real cell has under and beside RBL kept on fixed nets. The latch
and the write port are left out, so the column draws nothing from VDDA. RRBL runs on the RBL track
between the same VSS shields, RRWL on the REF track from the bottom edge up to row 5, and the
supply that holds the storage gates high on the WBLB track. The rows' own RWL and WWL end at the
tap column before it. The array measures 51.36 um by 46.16 um on its cell and tap pitch, and
51.56 um by 46.76 um (2411 um2) with its edge shapes.

| Figure | Value |
|---|---|
| Extracted wire capacitance of rbl0, ref0, rrbl | 25.98 fF, 26.10 fF, 26.00 fF |
| Wordline wire capacitance (RWL, WWL, RRWL) | 19.1 fF, 16.5 fF, 16.5 fF |
| DRC of the tile and the array (kit's KLayout deck) | 0 errors |
| LVS of the tile and the array | match, 8 and 2080 devices |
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
make pattern
```

`make pattern` builds the drawn cells and runs `signoff sim signoff/sonde_ram.toml pattern
--corner tt`, which took 28 to 30 CPU minutes on the machine of the last CI run. The unit tests, the layout and its own rule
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
part of CI. The record in `doc/crossings.rst` was made before the periphery moved to VDDP and the
power cut, and has not been run again since, so it does not judge this version. `python3 -m sonde.crossings --bench clamp_startup` reruns some benches alone at every
crossing, and their rows replace those of the whole run in the table. Two of the crossings that
stopped the start-up run (ff and ss at 1.32 V, -40 C) are also rows of CI, at those corners with
the supply and temperature set. The crossing of fast MOS with slow resistors and capacitors (and
the reverse) is kept in the crossings record only, because it needs a sign-off corner that the
locked limits do not have.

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
and reads VDDA after 1 ms. VDDA passes 0.6 V within 8.3 to 11.4 us at every corner. The ramps
carry a point every 0.25 us and the run takes KLU with an abstol of 1e-14 and a chgtol of 1e-16,
since without them it stopped with a time step too small at three of the crossings, and without the
tolerances at ss, 1.32 V, -40 C once the array had its replica column.

The entry bench (`benches/tran_clamp_entry.sp`) ramps VDD from 0 V in 20 ns with the header on,
resolves the checkerboard through 1 MOhm from each cell's low node, and raises the registered SLEEP
2 us after the ramp. Its figure is the lowest VDDA over the next 40 us, and it gives none unless
every cell holds its bit at entry and at the end. While the macro is awake the follower's gate is
held at VDD, so VDDA settles onto the clamp from above, and the project row `clamp_entry` holds
it to at least 0.6 V at every corner and both supplies.

### Replica read path

The replica bench is the command `python3 -m sonde.replica` (see Timing modes). It reads the
extracted capacitance of rbl0, ref0, rwl15, rrbl and rrwl from `sonde_array` and the top-level
estimates on RRWL, DET, SAE, RWLEN and PCH_B from `cells/sonde_ram.sp`, and runs three decks that
`sonde/replica.py` writes: the detector's DC sweep, one read, and the capacitance of RRBL and RBL
at five levels from VDD to 0.8 VDD. It prints `rbl_fall_mv`, `v_m_v`, `t_replica_ns`, `t_det_ns`,
`sae_after_rwl_ns`, `c_rrbl_ff`, `c_rbl_ff` and `rrbl_cap_mismatch_ff`. Each run takes about 6
CPU seconds.

## Simulation time

The whole-macro benches simulate every PSP device of the macro and the extracted array's 8,546
capacitors. The runs that judge a function (pattern, retention, sleep entry) and the power run take
Gear and the default trtol. The access runs measure a time, so they keep trtol=1. The decks that
start from an operating point hold the low node of every latch with `.ic`
(`benches/initial_state.sp`), because a macro left to find its own operating point starts its cells
metastable and stalls when they resolve. The CPU time of each run below is its wall time in the
sign-off run of `.ci/run` on a clean clone of commit 8296173 (8 cores, one ngspice thread each):

| Bench | Runs in CI | CPU a run | CPU in all | Minutes allowed |
|---|---|---|---|---|
| pattern (67 cycles) | 5 | 22.7 min | 113.4 min, one run stopped early | 45 |
| retention (2 ms settling, 21 cycles, forced wake) | 10 | 10.2 min | 102.2 min, one run stopped early | 30 |
| access (11 cycles) | 10 | 6.4 min | 64.0 min | 20 |
| access_modes (10 cycles, ss, 85 C) | 1 | 5.3 min | 5.3 min | 20 |
| sleep_entry (8 cycles) | 5 | 2.6 min | 13.2 min, one run stopped early | 20 |
| power (22 cycles) | 1 | 7.5 min | 7.5 min | 20 |
| model (a command; the transistor access at tt) | 5 | 1.5 min | 7.3 min | 15 |
| replica (a command) | 35 | 4.6 s | 2.7 min | 5 |
| sa_offset (a command) | 155 | 4.0 s | 10.3 min | 5 |
| clamp, clamp_startup | 90, 7 | 7.5 s, 30 s | 14.7 min | 5, 10 |
| clamp_entry (first run in CI of commit 8104b69) | 10 | 36 s | 5.9 min | 5 |
| hold_snm, latch_noise, write_margin | 300, 10, 30 | 0.5 to 1.2 s | 4.9 min | 5 |
| bist (Verilator and Icarus) | 1 | 13 s | 0.2 min | 30 |
| bist_flow (OpenROAD, on every core) | 1 | 1.7 min of wall time | | 8 |

That `.ci/run` took 57.3 minutes and 343 CPU minutes (20,392 s user and 168 s system, from
`/usr/bin/time`). The run of commit 8104b69, with the clamp entry bench and four runs stopped on
VREF, took 54.9 minutes and 337 CPU minutes (19,990 s user and 205 s system). `sonde_array` ended
`SIGNOFF PASS`, `sonde_ram` ended `SIGNOFF FAIL` on the runs that stopped on VREF, whose rows are
now listed in `signoff/pending`, and the five planted faults were all caught (647 s on 8 cores).
The run of commit 3100d6a had taken 69.7 minutes and 477 CPU minutes. The aim of 200 CPU minutes
for CI is still missed (simulation time notes, "The gated periphery"), and `sleep_current`,
`power_breakdown`, `sleep_register` and `crossings` run outside CI as make targets.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Rising edge registers EN, WE, A, D and SLEEP and starts the access |
| EN | input | 1 starts a read or a write in this cycle |
| WE | input | 1 writes D into word A, 0 reads word A |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, held until the next read |
| SLEEP | input | 1 opens the headers and blocks every access (retention), registered on CLK |
| TSEL | input | SAE source, registered on CLK: 0 the replica bitline (normal use), 1 the fixed delay chain |
| VREF | input | Sense reference, VDD - 120 mV through its own source impedance |
| VDD, VSS | supply | 1.08 V to 1.32 V |

SLEEP and TSEL may change only in a cycle with EN = 0, and one rising CLK edge must follow each
change before it takes effect. The first access after SLEEP falls waits one full cycle (20 ns) from the
edge that registered it, and the macro ignores a command registered at that wake edge, because a
second register of SLEEP holds the enables low while the gated periphery comes up.

## Files

| Path | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE; `sonde_array.sp` is written by `sonde_array.py`; the sleep control, its low-leakage register and the two gated-rail headers are on VDD |
| `benches/` | ngspice testbenches, one a behaviour, named by analysis; `*_stimulus.sp`, `initial_state.sp`, `tran_retention.sp`, the clamp decks, the model decks and the replica decks are written by the `sonde` modules (`make generated`) |
| `sonde/` | Measurements: butterfly SNM, PSD integration, latch noise, pattern, access, power and retention checks, sense amplifier offset and its extracted loads, the replica read path, the clamp benches, the crossing runs, the model bench and the self-test bench with its reference March C- sequence |
| `tests/` | Unit tests of the measurements, their input cases and the planted faults |
| `layout/` | The drawn bitcell, its tile and the array with its replica column (`make layout` writes `build/gds/`), the plot of the array, and the own check of LU.b and the wide-line spacing |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `rtl/` | The real-number model and the self-test controller, SystemVerilog |
| `tb/` | Testbenches of the model (access sequence, random run) and of the controller (Verilator bench, Icarus reset test) |
| `flow/` | The controller's OpenROAD flow script, its configuration, constraints and picture |
| `doc/` | The datasheet and its plots (`plots.py` draws them from a sign-off run), design review findings, design failures, crossings, records, simulation time and the plot of the drawn array |
