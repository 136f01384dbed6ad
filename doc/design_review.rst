Design review
=============

The plan of sonde-ram was reviewed before any design work by reading and hand calculation, and a
second set of cases was raised against the plan later. No circuit was simulated in either review.
Each finding below is kept with the case that fails, how severe it is, what was done, and the test
or run that now covers it. The figures that the runs give are in the README.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reading a 1 at ff, 1.32 V. The input device of the sense amplifier takes its channel charge
       from the floating RBL when SAE rises, so RBL drops below a VREF held on a large capacitor and
       the 1 reads as 0.
     - high
     - Every column compares its RBL with its own reference node, which carries 16 dummy read-port
       drains and the same wire and floats with the RBL, so the kickback is common mode.
     - access bench (1 after 0 and 0 after 1 on every bit, every corner, both temperatures, prints
       ``sense_margin_mv``); sa_offset bench floats both inputs and logs the mean offset
   * - R2
     - Any cycle after an access. A wordline gated by CLK alone pulses on the previous row while
       the address flops and the decoder still carry the old address.
     - high
     - WLEN is CLK AND an early tap of the delay chain, set after the address settles. The write
       drivers are NOR2 pairs from the registered data and write enable.
     - pattern bench (alternating data in consecutive rows) and access bench (rows read in turn);
       both print ``largest_unselected_wordline_v`` and give no figure if any other wordline rises
   * - R3
     - A write, idle or sleep cycle after a read. An ungated SAE fires every sense amplifier and
       Q changes although it must hold until the next read.
     - medium
     - SAE is the last tap AND the wordline read enable, which carries the registered read enable
       and NOT the registered SLEEP.
     - pattern bench counts a bit only if Q holds through the write and idle cycles that follow the
       read; retention bench checks Q through the clocked sleep cycles and the wake cycle
   * - R4
     - VDDA at ss and sf, -40 C, 1.08 V against the retention current at ff, 85 C, 1.32 V. A series
       diode clamp makes VDDA follow VDD, so it cannot meet both rows.
     - high
     - A diode stack from VSS sets the gate of an NMOS follower from VDD to VDDA, so VDDA hardly
       moves with VDD.
     - retention bench at both supplies at every corner, with the current at ff, 85 C, 1.32 V;
       clamp and cell_leakage benches
   * - R5
     - Retention at -40 C. VDDA falls from VDD only through picoamperes of leakage, so a sleep
       window sized at a warm corner measures a supply that never reached the clamp.
     - high
     - The run starts from the operating point of the sleeping macro, with the low node of every
       cell and of the sleep register held at VSS by ``.ic``, so VDDA starts at its clamped level.
       CLK is held low for a settling window, and no figure is given while VDDA moves more than
       2 mV over its last time constant.
     - retention bench, every run (``sonde.settle``); it also checks every cell node within 10% of
       a rail before wake
   * - R6
     - The whole CI run on 8 cores took over 40 minutes in the plan's own estimate.
     - medium
     - Retention loads its pattern from the operating point, every transient has a TMAX, trtol=1
       and Gear integration with KLU, and each whole-macro bench sets its time-out from a
       measured run.
     - CPU time of every bench at tt and the wall time of CI, recorded with each change

Cases raised later
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - SLEEP rises in the cycle right after a write edge. Acting directly, it would cut WLEN and
       pull both write bitlines low while the registered write is still running.
     - high
     - SLEEP is registered on the rising CLK edge like EN, and the header, the precharge, the
       sleep discharge and every enable are driven from the registered value. One CLK edge must
       follow each change of SLEEP.
     - sleep_entry bench (write, sleep on the next edge, wake, read back)
   * - 2
     - A[1] wired to A[2] in the decoder leaves 8 distinct words, and the checkerboard still reads
       back at every corner.
     - high
     - The pattern bench saves all 32 wordlines and gives ``bits_ok`` only if each access raises
       the addressed wordline and no other.
     - pattern bench; unit test with an aliased address in tests/test_sequence.py
   * - 3
     - An early SAE leaves RBL only 20 mV below REF, so with an adverse mean offset and 6 sigma
       about a fifth of the columns misread a 0 while every nominal run passes.
     - high
     - The access bench reads RBL minus REF in every column just before SAE for both data and
       gives no access time unless the smallest difference exceeds the sense amplifier's worst
       mean offset plus 6 sigma from the sa_offset bench.
     - access bench, ``sense_margin_mv`` (in ``signoff run signoff/sonde_ram.toml`` the smallest
       margin was 117 mV against 60.9 mV required, from a mean offset of -3.25 mV and a sigma of
       9.61 mV at ff)
   * - 4
     - Write margin is never simulated with mismatch. One weak access device in 512 makes half
       the macros unwritable at sf, -40 C.
     - high
     - A single-cell bench ramps the write wordline with the bitlines set for each data value and
       prints the margin below VDD at which the cell flips.
     - write_margin bench, rows write_margin (every sample above 0) and write_margin_spread (sigma
       over mean at most 0.2, so the mean lies 5 sigma above zero), sf, -40 C, 1.08 V
   * - 5
     - With the clock running until VDDA settles, the retention run at -40 C needs hours.
     - high
     - CLK is held low for 2 ms while VDDA settles from the operating point of the sleeping macro,
       then three clock cycles run in sleep before the wake edge.
     - retention bench
