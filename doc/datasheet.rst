sonde-ram datasheet
===================

sonde-ram is a 16-word by 16-bit static RAM macro on IHP SG13G2 for the always-on retention RAM of
a microcontroller. It reads and writes one word per cycle at 50 MHz from a single 1.08 V to 1.32 V
supply, from -40 C to 85 C. In sleep the array supply VDDA is cut from VDD and clamped at no less
than 0.6 V, so the 256 bits are kept at a small fraction of the active leakage.

Each row holds one word, so a write drives every cell of its row and no cell is ever half-selected.
The cell is an 8T cell of sg13_lv devices. Its two-transistor read port pulls a single-ended read
bitline (RBL) without touching the storage nodes, so a read disturbs a cell no more than holding
does. Each column compares its RBL with its own reference line (REF), precharged to VREF, in a
StrongARM sense amplifier, and a latch holds the result on Q until the next read. The sense
amplifiers fire when a replica bitline, discharged by six read ports at once, crosses a
detector's trip point, so the bitline swing at the decision follows the cell's read current over
process, supply and temperature. A fixed inverter delay chain is kept as a second timing mode.

The 16 x 16 bitcell array and its replica column are drawn (51.56 um by 46.76 um with the edge
shapes) and every macro figure below is simulated with the array as extracted. The periphery
(decoder, wordline drivers, precharge, sense amplifiers, replica slice, control, delay chain and
power switch) is still schematic, with estimated wire loads, so the macro has no complete layout
yet.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - The rising edge registers EN, WE, A, D and SLEEP and starts the access
   * - EN
     - input
     - 1 starts a read or a write in this cycle
   * - WE
     - input
     - 1 writes D into word A, 0 reads word A
   * - A[3:0]
     - input
     - Word address
   * - D[15:0]
     - input
     - Write data
   * - Q[15:0]
     - output
     - Read data, held until the next read
   * - SLEEP
     - input
     - 1 opens the headers and blocks every access (retention), registered on CLK like EN
   * - TSEL
     - input
     - Source of the sense enable, registered on CLK like EN: 0 the replica bitline (normal use),
       1 the fixed delay chain
   * - VREF
     - input
     - Sense reference, VDD - 120 mV through its own source impedance
   * - VDD
     - supply
     - 1.08 V to 1.32 V
   * - VSS
     - supply
     - Ground

Operation
---------

Every operation is registered at the rising edge of CLK. The macro was simulated at 50 MHz with a
50% duty cycle, and every input changed 2 ns after a rising edge to set up the next cycle. While
CLK is low the read bitlines and reference lines are precharged and every wordline is low. The
wordlines rise only after an early tap of the delay chain, once the registered address has been
decoded, and fall when CLK falls.

.. list-table::
   :header-rows: 1
   :widths: 30 12 18 40

   * - Parameter
     - Symbol
     - Value
     - Condition
   * - Clock period, high and low time
     - t_cycle
     - 20 ns, 10 ns each
     - 50 MHz, the only frequency simulated
   * - Input setup before the rising CLK edge
     - t_su
     - 18 ns
     - As simulated, for EN, WE, A, D, SLEEP and TSEL
   * - Input hold after the rising CLK edge
     - t_h
     - 2 ns
     - As simulated, for EN, WE, A, D, SLEEP and TSEL
   * - Q valid after the rising CLK edge of a read
     - t_access
     - at most 5 ns
     - 1.08 V, every corner, -40 C and 85 C (3.30 ns worst simulated, replica mode)
   * - First access after wake
     - t_wake
     - 20 ns
     - One cycle from the edge that registers SLEEP low; the command at that edge is ignored

Read
~~~~

Set EN = 1, WE = 0 and the address A before the rising edge. The selected row drives its read
bitlines, the sense amplifiers fire when the replica bitline has fallen to the detector's trip
point (or at the last tap of the delay chain with TSEL = 1), and all 16 bits of Q are valid
t_access after the edge. Q holds this word through later write, idle and sleep cycles until
the next read changes it. Sample Q at the rising edge that follows the read.

Write
~~~~~

Set EN = 1, WE = 1, the address A and the data D before the rising edge. Only that edge loads the
write data registers, and the write drivers hold every write bitline pair at the registered data
until the next write. The write wordline of row A rises once the address has settled. A read of
any word may follow in the next cycle. Q does not change in a write cycle.

Idle
~~~~

With EN = 0 no wordline rises and Q holds its value. WE, A and D are then ignored.

Timing mode
~~~~~~~~~~~

TSEL chooses the source of the sense enable and is registered at the rising edge like SLEEP. Keep
it at 0, the replica mode, in normal use. Every figure of this datasheet is for that mode unless it
names the delay-chain mode. To change it, set the new TSEL with EN = 0 before an edge. The first
access in the new mode may be registered at the next edge.

Sleep and wake
~~~~~~~~~~~~~~

SLEEP is registered at the rising edge like EN. To enter sleep, set SLEEP = 1 with EN = 0 before an
edge. A write registered at the edge before completes normally. At the edge that registers SLEEP,
three headers open: the array's PMOS header, and the thick-oxide headers of the two gated rails
that feed the periphery (VDDP) and the bitline precharge (VDDPRE). The wordline and sense enables
stay low, every wordline is clamped to VSS, the read bitlines discharge and the write bitlines are
held low. VDDP and VDDPRE then collapse, and VDDA falls from VDD until the array leakage equals the
clamp current and stays there, at 0.646 V to 0.968 V over the corners. The clamp's follower has
its gate held at VDD while the macro is awake, so after entry its bias settles from above and VDDA
approaches that level from above. At ff, 85 C VDDA is within 10 mV of it about 40 us after entry,
and at -40 C the fall takes hundreds of microseconds. Keep EN = 0 for as long as SLEEP is 1. CLK
may keep running or stay low during sleep, and Q holds the last read word, because the output
latches stay on VDD.

What stays on VDD in sleep is small: two SLEEP registers of the project's own low-leakage design,
the drivers of the header, clamp, discharge, write driver and precharge gates, and the 16 output
latches. The one gate on VDD whose input comes from VDDP, the precharge driver, takes the
registered SLEEP as a second input that forces its output.

To wake the macro, set SLEEP = 0 before an edge. That edge closes the headers, VDDA is charged back
to VDD, and VDDP is within 2% of VDD about 4 ns later at ss, -40 C, 1.08 V. The registers on VDDP
come up in any state, so a second register of SLEEP holds the read and write enables and the
wordline clamps through the wake cycle: the command registered at the wake edge is ignored, and the
first read or write is registered at the next edge, t_wake later. Q keeps the last word read before
sleep until that read.

Power-up
~~~~~~~~

The macro has no reset, so the registers, the array and Q start unknown. Treat the first edge as a
wake, with SLEEP = 0 and EN = 0, and write each word before you read it. The late SLEEP register
then blocks at most the command of that first edge. Sleep may be entered at any edge after that,
and no wait after power-up is needed. With VDD ramped from 0 V in 20 ns with the header on, the
checkerboard held and sleep entered 2 us later, VDDA stays at or above 0.654 V over the 40 us
after entry at every corner and both supplies, lowest at ff, 85 C, 1.08 V (project row
``clamp_entry`` of the ``sonde_ram`` run).

The registers may also come up asleep. Power-up in sleep was simulated with VDD and the registered
SLEEP rising together from 0 V in 10 us. VDDA passes 0.6 V within 8.3 us to 11.4 us at every
corner and is above 0.6 V 1 ms later (rows ``clamp_startup`` and ``clamp_startup_cold``). Both
runs hold the power switch and the extracted array alone, and this sequence from power-up has not
been simulated on the whole macro.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 85 C
   * - VREF
     - VDD - 120 mV, through about 1 kOhm of the kit's poly resistor in the testbenches
   * - Clock
     - 50 MHz, 50% duty cycle
   * - Input drive
     - Kit buffer (sg13g2_buf_1, sg13g2_buf_2 for CLK) from a source with 100 ps edges
   * - Q load
     - Input of one sg13g2_buf_1 per bit
   * - Process corners
     - tt at 1.2 V and 27 C, ss and sf at 1.08 V and -40 C, ff at 1.32 V and 85 C, fs at 1.08 V
       and 85 C; resistors and capacitors at their worst case with ss and their best case with ff

A row that names its own supply or temperature below (for example the read access at 1.08 V) is
simulated there at each process corner.

Results
-------

Every figure comes from the sign-off runs of this design on transistors in ngspice.
``sonde_ram`` in the Run column means ``signoff run signoff/sonde_ram.toml`` (the macro's rows) and
``sonde_array`` means ``signoff run signoff/sonde_array.toml`` (the drawn tile alone). The Netlist
column says what was simulated. "Extracted array" means the whole macro with the drawn array as
extracted and the periphery as schematic. "Extracted tile" means the drawn cell with its tie
column. Rows with samples use the kit's mismatch models with fixed seeds. The per-corner values are
in ``build/signoff/sonde_ram/spec/values.csv`` after a run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 13 20 8

   * - Figure
     - Limit
     - Worst
     - Where
     - Netlist
     - Run
   * - Checkerboard and inverse, 512 bits, typical (run stopped, pending)
     - at least 512 bits
     - no figure
     - tt
     - extracted array
     - sonde_ram
   * - Checkerboard and inverse, every corner (tt, ss and fs runs stopped, pending)
     - at least 512 bits
     - 512 bits
     - ff and sf
     - extracted array
     - sonde_ram
   * - Read access, CLK edge to last Q, 1.08 V, -40 C and 85 C
     - at most 5 ns
     - 3.46 ns
     - ss, 85 C
     - extracted array
     - sonde_ram
   * - Sense amplifier offset sigma, untrimmed, 30 samples
     - at most 10 mV
     - 6.33 mV
     - ff
     - schematic, extracted wire loads
     - sonde_ram
   * - Sense amplifier offset sigma, typical, 30 samples
     - at most 7.5 mV
     - 5.44 mV
     - tt
     - schematic, extracted wire loads
     - sonde_ram
   * - REF against RBL, total capacitance
     - at most 0.3 fF
     - 0.098 fF
     - ff
     - schematic, extracted wire loads
     - sonde_ram
   * - VDDA in retention, 1.08 V and 1.32 V
     - at least 0.6 V
     - 0.646 V
     - ff, 1.08 V
     - extracted array
     - sonde_ram
   * - VDDA in retention, mean - 3 sigma, 30 samples, 1.08 V
     - at least 0.6 V
     - 0.633 V
     - ff
     - schematic clamp, extracted array
     - sonde_ram
   * - VDDA 1 ms after power-up in sleep, 1.08 V
     - at least 0.6 V
     - 0.6465 V
     - ff
     - schematic clamp, extracted array
     - sonde_ram
   * - VDDA 1 ms after power-up in sleep, 1.32 V, -40 C, at ff and ss
     - at least 0.6 V
     - 0.912 V
     - ff
     - schematic clamp, extracted array
     - sonde_ram
   * - Lowest VDDA over 40 us of sleep entered 2 us after power-up, 1.08 V and 1.32 V
     - at least 0.6 V
     - 0.654 V
     - ff, 1.08 V
     - schematic clamp, extracted array
     - sonde_ram
   * - Retention current, ff, 85 C, 1.32 V
     - at most 300 nA
     - 246 nA
     - ff, 1.32 V
     - extracted array
     - sonde_ram
   * - Data after sleep and wake
     - at least 256 bits
     - 256 bits
     - every corner, both supplies
     - extracted array
     - sonde_ram
   * - Sleep current at the VDD and VREF pins, ff, 85 C, 1.32 V
     - at most 400 nA
     - 350.9 nA
     - ff, 1.32 V
     - extracted array
     - sonde_ram
   * - Retention current, mean + 3 sigma, 30 samples, ff, 85 C, 1.32 V (not met, pending)
     - at most 300 nA
     - 322.7 nA
     - ff, 1.32 V
     - schematic clamp, extracted array
     - sonde_ram
   * - VDDP over VDD before the first access edge after wake, -40 C, 1.08 V
     - at least 0.98
     - 1.000
     - ss
     - extracted array
     - sonde_ram
   * - Largest unselected wordline over VDD through sleep and a forced wake
     - at most 0.1
     - 0.021
     - ff, 1.32 V
     - extracted array
     - sonde_ram
   * - Q bits held through sleep and a forced wake
     - at least 16 bits
     - 16 bits
     - every corner, both supplies
     - extracted array
     - sonde_ram
   * - Word written in the cycle before sleep entry, read after wake (ss run stopped, pending)
     - at least 16 bits
     - 16 bits
     - tt, ff, sf, fs
     - extracted array
     - sonde_ram
   * - Q bits held through that write, sleep entry and wake (ss run stopped, pending)
     - at least 16 bits
     - 16 bits
     - tt, ff, sf, fs
     - extracted array
     - sonde_ram
   * - Hold SNM, 0.6 V, 85 C, mean - 3 sigma, 30 samples
     - at least 50 mV
     - 193 mV
     - fs
     - extracted tile
     - sonde_ram
   * - Hold SNM, 0.5 V, 85 C, mean - 3 sigma, 30 samples (stretch)
     - at least 40 mV
     - 149 mV
     - fs
     - extracted tile
     - sonde_ram
   * - Hold SNM over RMS latch noise, 0.6 V, -40 C and 85 C (.noise estimate)
     - at least 10
     - 73
     - fs, 85 C
     - extracted tile, schematic inverter
     - sonde_ram
   * - Active power, 50 MHz, alternating read and write, 1.2 V, 27 C
     - at most 150 uW
     - 111.2 uW
     - tt
     - extracted array
     - sonde_ram
   * - Same, with 30 uW kept for the drawn periphery's wires
     - at most 120 uW
     - 111.2 uW
     - tt
     - extracted array
     - sonde_ram
   * - Write margin, every sample, -40 C, 1.08 V
     - at least 0 mV
     - 303 mV
     - sf
     - schematic cell
     - sonde_ram
   * - Write margin sigma over mean, -40 C, 1.08 V
     - at most 0.2
     - 0.063
     - sf
     - schematic cell
     - sonde_ram
   * - Hold SNM of the drawn tile alone, 0.6 V, 85 C, mean - 3 sigma
     - at least 50 mV
     - 220 mV
     - tt
     - extracted tile
     - sonde_array
   * - Fall of a 0-reading RBL at SAE, replica testbench
     - at least 195 mV
     - 363.9 mV
     - sf
     - schematic read path, extracted wire loads
     - sonde_ram
   * - Same, mean - 3 sigma, 30 samples
     - at least 195 mV
     - 309.0 mV
     - sf
     - schematic read path, extracted wire loads
     - sonde_ram
   * - Fall of a 0-reading RBL at SAE, whole macro, 1.08 V, -40 C and 85 C
     - at least 195 mV
     - 362.7 mV
     - sf, 85 C
     - extracted array
     - sonde_ram
   * - RRBL against RBL, capacitance over the top fifth of the swing
     - at most 2 fF
     - 1.08 fF
     - sf
     - schematic slice, extracted wire loads
     - sonde_ram
   * - Read access in the delay-chain mode, 1.08 V, 85 C
     - at most 5 ns
     - 3.46 ns
     - ss
     - extracted array
     - sonde_ram
   * - Bits read right on both sides of a change of TSEL, 1.08 V, 85 C
     - at least 80 bits
     - 80 bits
     - ss
     - extracted array
     - sonde_ram
   * - Read access, replica mode less delay-chain mode, 1.08 V, 85 C
     - at most 0.2 ns
     - -0.02 ns
     - ss
     - extracted array
     - sonde_ram
   * - Model read access against transistors, 1.2 V, 27 C
     - at most 15%
     - 5.95%
     - tt
     - model, extracted array
     - sonde_ram
   * - Model read margin at SAE beyond the offset allowance, both modes
     - at least 0 mV
     - 45 mV
     - every corner
     - model
     - sonde_ram
   * - Model read access, CLK edge to last Q
     - at most 5 ns
     - 3.05 ns
     - ss
     - model
     - sonde_ram
   * - Self-test bench around the model, failed checks
     - 0
     - 0
     -
     - Verilator
     - sonde_ram
   * - Self-test reset test, outputs unknown after reset
     - 0
     - 0
     -
     - Icarus Verilog
     - sonde_ram
   * - Routed self-test controller, setup and hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 11.33 ns, 0.128 ns
     - slow, fast
     - OpenROAD
     - sonde_ram
   * - Routed self-test controller, routing and antenna violations
     - 0
     - 0
     -
     - OpenROAD
     - sonde_ram

The latch noise figure is an estimate. ngspice has no periodic noise analysis, so the opened latch
is loaded by its twin and its ``.noise`` output is integrated from 1 Hz to 100 GHz at each held
state. The retention current is drawn from VDD through the header and the clamp.

Mismatch raises the retention current, because the array's leakage is exponential in the
threshold voltage. The clamp testbench (the power switch in sleep with the extracted array as its
load) gives 246.5 nA at ff, 85 C, 1.32 V, and over 30 mismatch samples of the clamp and the array
a mean of 295.0 nA and a sigma of 9.3 nA, so mean + 3 sigma is 322.7 nA against the 300 nA of
the project row ``retention_current_mismatch``, which is not met yet (``signoff sim
signoff/sonde_ram.toml clamp --corner ff``, at 1.32 V, this branch). The row needs about 227 nA
nominal, for example VDDA at 1.32 V held within about 20 mV of its level at 1.08 V.

Sleep current
-------------

A microcontroller sees the sleep current at the macro's supply pins. The retention bench prints it
from the VDD and VREF sources at the end of its 2 ms settling window with CLK low, split into the
array's share (through the header and the clamp), the two gated rails' headers and the blocks that
stay on VDD. The project row ``sleep_current`` holds the total at ff, 85 C, 1.32 V to at most
400 nA.

.. list-table:: Sleep current at ff, 85 C, 1.32 V
   :header-rows: 1
   :widths: 40 20 20

   * - Part
     - Periphery on VDD (commit e73d080)
     - Periphery on VDDP
   * - Array, through header and clamp
     - 246.3 nA
     - 246.3 nA
   * - Blocks on VDD
     - 1470.2 nA
     - 99.9 nA
   * - Headers of VDDP and VDDPRE, off
     -
     - 2.5 nA
   * - VREF pin
     - 3.1 nA
     - 3.1 nA
   * - Total, VDD and VREF pins
     - 1719.7 nA
     - 351.8 nA

Both columns come from the operating point of the sleeping macro in the ``sleep_current`` bench
(``make sleep_current``, the second column and the plot run before the power cut was merged). The
retention run's settled window in the CI run of commit 8104b69 gives 350.9 nA. Of the 99.9 nA on
VDD, the 16 output latches take about 56 nA and the sleep control about 34 nA, in operating points
of those blocks alone. Each of the two SLEEP registers leaks 3.9 nA against 32 nA for the kit's
sg13g2_dfrbp_1 (``make sleep_register``).
VDDP sits at 0.9 mV.

.. figure:: sleep_current.png

   Sleep current and its parts against temperature at ff, 1.32 V (``make sleep_current``, the
   operating point of the sleeping macro at each temperature).

.. list-table:: Figures at each corner (sonde_ram run)
   :header-rows: 1

   * - Corner
     - Read access at 1.08 V, -40 C / 85 C
     - Fall at SAE, 1.08 V, -40 C / 85 C
     - VDDA in retention, 1.08 V / 1.32 V
     - Offset sigma
     - Hold SNM at 0.6 V, mean - 3 sigma
     - SNM over noise, -40 C / 85 C
   * - tt
     - 2.64 / 2.78 ns
     - 423 / 407 mV
     - 0.790 / 0.935 V
     - 5.44 mV
     - 220 mV
     - 106 / 80
   * - ss
     - 3.34 / 3.46 ns
     - 432 / 421 mV
     - 0.798 / 0.968 V
     - 4.84 mV
     - 232 mV
     - 103 / 81
   * - ff
     - 2.10 / 2.27 ns
     - 405 / 386 mV
     - 0.646 / 0.774 V
     - 6.33 mV
     - 199 mV
     - 108 / 76
   * - sf
     - 2.66 / 2.80 ns
     - 376 / 363 mV
     - 0.774 / 0.905 V
     - 4.95 mV
     - 217 mV
     - 97 / 78
   * - fs
     - 2.64 / 2.79 ns
     - 477 / 457 mV
     - 0.728 / 0.876 V
     - 5.59 mV
     - 193 mV
     - 99 / 73


Active power by block
---------------------

The active power row averages what VDD and VREF deliver over 20 cycles at 50 MHz, 1.2 V, 27 C,
in which each word of a fixed pseudo-random sequence is written and then read back. The
power_breakdown testbench runs the same stimulus on the same macro, but feeds every supply pin of
each top-level block through a zero-volt source of that block, so each block's energy is what it
draws from its own supply branch and the blocks add up to the pins. The charge that the array
draws from VDDA is counted at VDD, because it comes from VDD through the header, so the power
switch keeps only what it draws itself. You can repeat the split with ``make power_breakdown``
(about 6 CPU minutes at tt). It is not part of the sign-off run.

.. list-table:: Energy a cycle by block in fJ at tt, 1.2 V, 27 C (power_breakdown testbench)
   :header-rows: 1

   * - Block
     - e73d080
     - aaa1d0b
     - 1c7620a
     - 5606b81
     - fec9a82
   * - Control
     - 1548.3
     - 1498.7
     - 1168.7
     - 1127.1
     - 944.8
   * - Sense amplifiers
     - 650.0
     - 504.0
     - 508.4
     - 511.0
     - 481.1
   * - Precharge
     - 208.3
     - 197.2
     - 199.6
     - 199.4
     - 191.8
   * - Write drivers
     - 366.1
     - 322.9
     - 301.7
     - 191.9
     - 182.8
   * - Sleep control (on VDD)
     -
     -
     -
     -
     - 97.9
   * - Wordline drivers
     - 49.6
     - 48.8
     - 48.9
     - 49.3
     - 48.0
   * - Delay chain
     - 46.7
     - 46.7
     - 46.5
     - 46.5
     - 45.3
   * - Replica slice
     - 52.0
     - 49.1
     - 49.2
     - 49.0
     - 43.5
   * - Replica wordline driver
     - 31.3
     - 31.2
     - 31.2
     - 31.1
     - 30.6
   * - Decoder
     - 15.4
     - 15.5
     - 15.4
     - 16.0
     - 15.2
   * - Array, from VDDA and VDD
     - 14.3
     - 14.7
     - 15.4
     - 13.9
     - 12.9
   * - VREF source
     - 0.8
     - 0.7
     - 0.7
     - 0.7
     - 0.7
   * - Power switch
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - VDDP and VDDPRE headers
     -
     -
     -
     -
     - -1.9
   * - Total
     - 2982.8
     - 2729.7
     - 2385.7
     - 2235.9
     - 2092.7
   * - Active power
     - 149.1 uW
     - 136.5 uW
     - 119.3 uW
     - 111.8 uW
     - 104.6 uW

The first four columns are commits of the power cut on the macro with its periphery on VDD, each
adding to the one before. Commit e73d080 is the design before any cut. Commit aaa1d0b sizes the
sense amplifier, precharge, replica slice and write driver for energy, with the reasons beside each
device. In 1c7620a the control block's write data registers take their clock from a clock gate that
EN and WE open, and buf_4 cells drive the internal clock and PCH_B. In 5606b81 the write bitlines
hold the registered data between writes instead of falling after each one. The last column is the
macro with its periphery on VDDP and VDDPRE, PCH_B driven from VDD by the sleep control, the output
latches sized for leakage and the wordline clamps (commit fec9a82, ``make power_breakdown``). There
a write cycle drew 1744 fJ and a read cycle 2441 fJ. The sleep control's share is almost all the
PCH_B driver. The headers' small negative share is charge that reaches VDDP through their gate
overlap from the SLEEP_R driver, which the sleep control counts. That version still had the 0.6 um
precharge devices and the 10 um sense amplifier pair of aaa1d0b, with which the pattern and
retention runs stopped on VREF at several corners. This version has them back at 1 um and 12 um
(see the design failure notes), and its power run in the sign-off gives 111.2 uW at tt against
the 120 uW of the project row ``active_power_margin``. The split was not run again on this version.

Timing modes
------------

In the replica mode (TSEL = 0) a replica column of 16 read ports on RRBL, drawn from the bitcell's
read port beside the array, times SAE. Six of the ports are on in every read, driven by a replica
wordline that a copy of the wordline driver raises with the real wordline. The replica slice below
the column holds RRBL's precharge and sleep discharge, a copy of the sense amplifier's input
device, and the detector, an inverter whose output fires SAE when RRBL falls through its trip
point. RRBL falls six times as fast as a 0-reading RBL, so the read bitline swing at SAE follows
the cell's read current. In the delay-chain mode (TSEL = 1) the last tap of a fixed inverter chain
fires SAE. The replica figures below come from the replica testbench of the sonde_ram run, which
simulates the replica column, the slice, the SAE gate and one read column as schematic with the
extracted wire loads, and from the access testbench on the whole macro with the extracted array.

.. list-table:: Replica read path (replica and access testbenches, sonde_ram run)
   :header-rows: 1

   * - Corner
     - Detector trip point
     - Detector and SAE gate
     - SAE after RWL
     - Fall at SAE, testbench
     - Fall at SAE, whole macro, 1.08 V, -40 C / 85 C
   * - tt, 1.2 V, 27 C
     - 0.668 V
     - 0.251 ns
     - 0.394 ns
     - 450 mV
     - 423 / 407 mV
   * - ss, 1.08 V, -40 C
     - 0.570 V
     - 0.410 ns
     - 0.667 ns
     - 416 mV
     - 432 / 421 mV
   * - ff, 1.32 V, 85 C
     - 0.766 V
     - 0.176 ns
     - 0.269 ns
     - 444 mV
     - 405 / 386 mV
   * - sf, 1.08 V, -40 C
     - 0.620 V
     - 0.325 ns
     - 0.514 ns
     - 364 mV
     - 376 / 363 mV
   * - fs, 1.08 V, 85 C
     - 0.572 V
     - 0.321 ns
     - 0.505 ns
     - 442 mV
     - 477 / 457 mV

A 0 needs 195 mV of fall: VREF lies 120 mV below VDD, and 75 mV covers six times the offset sigma
limit and the mean offset. Over 30 mismatch samples at sf the fall has a mean - 3 sigma of 309 mV.
On the whole macro at ss, 85 C, 1.08 V the replica mode reads in 3.44 ns and the delay-chain mode
in 3.46 ns. At ss, -40 C the replica mode reads in 3.34 ns on the whole macro.

Plots
-----

The plots are drawn by ``doc/plots.py`` from the files of a sign-off run of
``signoff/sonde_ram.toml``. After a run, you can draw them again with
``python3 doc/plots.py build/signoff``.

.. figure:: access_temperature.png

   Read access from the CLK edge to the last Q bit at 1.08 V against temperature at each corner
   (access testbench, sonde_ram run, extracted array).

.. figure:: retention_supply.png

   VDDA in sleep against VDD at each corner (retention testbench, sonde_ram run, extracted array).

.. figure:: hold_butterfly.png

   Butterfly of the extracted tile at 0.6 V and 85 C, typical corner, mismatch sample 1, with the
   largest square in each lobe (hold_snm testbench, sonde_ram run).

.. figure:: latch_noise.png

   Output noise of the opened latch at 0.6 V, typical corner, 85 C, at both held states, with the
   RMS from 1 Hz to 100 GHz (latch_noise testbench, sonde_ram run, .noise estimate).

.. figure:: sa_offset.png

   Sense amplifier input offset of the 30 mismatch samples at each corner, stacked, with the
   extracted wire loads (sa_offset testbench, sonde_ram run, schematic).

.. figure:: sense_fall.png

   Fall of a 0-reading RBL below VDD when SAE fires, at each corner: the replica testbench and the
   whole macro at 1.08 V in the replica mode, and the model's equation in both modes, against the
   195 mV that a 0 needs and the 250 mV design target (replica, access and model testbenches,
   sonde_ram run).

.. figure:: sonde_array.png

   The drawn 16 x 16 array with its replica column, and a close-up of the replica column where its
   on-ports end (``layout/plot_array.py``).

Real-number model
-----------------

``rtl/sonde_ram_model.sv`` is a SystemVerilog model of the macro with the same pins, in which VREF,
VDD and VSS are real numbers. It holds the data in an array and times each read from the equations
of the read path. The read bitline of a column that reads 0 falls as
V_RBL(t) = VDD - I_read (t - t_wl) / C_RBL after its wordline rises at t_wl. In the replica mode
SAE rises at t_sae = t_rwl + C_RRBL (VDD - V_M) / (k I_read) + t_det, with k = 6 replica ports,
and in the delay-chain mode at the chain's t_sae. At SAE the sense amplifier decides in
t_sense = t_0 + tau ln(V_1 / dV), where dV = VREF - V_RBL, and the access time is
t_access = t_sae + t_sense + t_q. The parameters come from block simulations at the same corner,
which the model testbench of the sonde_ram run makes: a DC sweep of the replica slice gives V_M, a
timing run of the control block, delay chain, decoder, wordline drivers, replica path and the
sense amplifiers that load SAE gives t_wl, t_rwl and t_sae in both modes, one column of 16 cells
gives I_read and C_RBL, a replica column gives C_RRBL, and three sense amplifiers at 40, 120 and
360 mV give t_0, tau and t_q (V_1 = VDD). t_det is what the replica-mode t_sae leaves after the
rest. A bit whose dV does not exceed 75 mV, six times the offset sigma limit and the mean-offset
bound, reads as X, and so does a read at the edge that changes TSEL.

.. list-table:: Model parameters and access time (model testbench, sonde_ram run)
   :header-rows: 1

   * - Corner
     - t_wl / t_rwl
     - t_sae, replica / chain
     - I_read
     - C_RBL / C_RRBL
     - V_M
     - t_det
     - t_0 / tau / t_q
     - Access, replica / chain
   * - tt, 1.2 V, 27 C
     - 1.235 / 1.248 ns
     - 1.630 / 1.698 ns
     - 48.8 uA
     - 40.7 / 41.3 fF
     - 0.668 V
     - 0.307 ns
     - 0.249 / 0.026 / 0.085 ns
     - 2.023 / 2.091 ns
   * - ss, 1.08 V, -40 C
     - 1.721 / 1.741 ns
     - 2.389 / 2.190 ns
     - 26.5 uA
     - 40.8 / 41.0 fF
     - 0.570 V
     - 0.516 ns
     - 0.446 / 0.040 / 0.132 ns
     - 3.054 / 2.855 ns
   * - ff, 1.32 V, 85 C
     - 1.010 / 1.018 ns
     - 1.279 / 1.465 ns
     - 72.7 uA
     - 40.6 / 41.4 fF
     - 0.766 V
     - 0.208 ns
     - 0.174 / 0.021 / 0.065 ns
     - 1.569 / 1.755 ns
   * - sf, 1.08 V, -40 C
     - 1.426 / 1.439 ns
     - 1.941 / 1.840 ns
     - 31.2 uA
     - 40.9 / 41.3 fF
     - 0.620 V
     - 0.401 ns
     - 0.359 / 0.033 / 0.116 ns
     - 2.487 / 2.386 ns
   * - fs, 1.08 V, 85 C
     - 1.598 / 1.615 ns
     - 2.103 / 2.202 ns
     - 37.1 uA
     - 40.9 / 41.5 fF
     - 0.572 V
     - 0.394 ns
     - 0.302 / 0.032 / 0.105 ns
     - 2.581 / 2.679 ns

At tt the whole macro in transistors reads in 2.151 ns over the same six access cycles, so the
model is 5.95% fast, because its block runs have every block on VDD while the macro has VDDP.
You can use the model in your own simulation with its typical parameters, which are its defaults.

Self-test controller
--------------------

``rtl/sonde_bist.sv`` is a March C- self-test controller, synthesised on sg13g2_stdcell and placed
beside the macro. It runs w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, r0 over the 16 words once
for each data background 0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF, so that coupling between bits
of one word is covered. A multiplexer ahead of the macro's inputs hands them to the controller
while it runs and to your logic otherwise. The controller reads Q at the edge after each read.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - input
     - The macro's clock, and an asynchronous reset, low active
   * - bist_start
     - input
     - Starts the test on its rising edge
   * - en, we, a[3:0], d[15:0]
     - input
     - Your logic's access, passed to the macro while the controller is idle
   * - ram_en, ram_we, ram_a[3:0], ram_d[15:0]
     - output
     - To the macro's EN, WE, A and D
   * - ram_q[15:0]
     - input
     - From the macro's Q
   * - bist_busy
     - output
     - High while the test runs
   * - bist_done
     - output
     - Reports that the test has finished
   * - bist_fail
     - output
     - Reports that a read returned a word other than the one expected

``bist_start`` starts the test on its rising edge, so a start held high runs once. ``bist_busy``
is high for the 801 cycles of the test, ``bist_done`` rises when the last read has been checked and
stays high until the next start, and ``bist_fail`` is set by the first word that differs from the
one expected and stays set. SLEEP is not passed through the multiplexer, so your logic must hold it
low during the test. The test ends with every word holding 0x00FF.

The self-test bench of the sonde_ram run ran the controller around the model and around model
copies with a stuck bit, two aliased words, a coupling inside one word and two couplings between
words on bit 15. It found no step that differs from the reference March C- sequence, no wrong
verdict and no wrong bit through the functional leg. With reset held, no output was unknown. The
controller routed on sg13g2_stdcell in 414 cells and 4567 um2 with no routing or antenna
violation, and with 11.33 ns of setup slack and 0.128 ns of hold slack at the slow and fast
corners with a 5% derate.

.. figure:: bist_layout.png

   The routed self-test controller on a 150 um by 150 um die (``flow/bist_layout.py``).
