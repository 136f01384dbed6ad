Design review
=============

The plan of sonde-ram was reviewed before any design work by reading and hand calculation, and a
second set of cases was raised against the plan later. A second review round (R7 to R19) looked at
the landed schematic macro and at the plan for the drawn array, the model and the self-test
controller. A third round (R20 to R24) looked at the plan for the replica-bitline read and the
floorplan before they were built, and a fourth (R25 to R29) at the sleep current of the whole
macro and the gated periphery. Each finding below is kept with the case that fails, how severe
it is, what was done, and the test or run that now covers it. The figures that the runs give are in
the README.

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
     - A diode stack from VSS sets the gate of an NMOS follower from VDD to VDDA. Its bias chain
       runs from VDD with little headroom, so VDDA still moves with VDD (0.19 V at tt between 1.08
       and 1.32 V in the landed clamp), but far less than with a series clamp.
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
     - Retention loads its pattern from the operating point, every transient has a TMAX, and each
       whole-macro bench sets its time-out from a measured run. See R16 for the later cuts.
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
       gives no access time unless the smallest difference exceeds six times the specification's
       offset sigma limit plus the design's mean-offset bound, 75 mV (see R9).
     - access bench, ``sense_margin_mv``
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
   * - 6
     - Sleep entered 2 us after power-up at ff, 85 C, 1.08 V, before the clamp's bias settles.
       VDDA falls to 0.394 V.
     - high
     - Awake, a switch holds the follower's gate at VDD. Capacitors hold it after entry.
     - project row clamp_entry

Findings on the landed macro and the drawn array
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The clamp under its own mismatch at ff, 85 C, 1.08 V. VDDA had a sigma near 16 mV from the
       minimum stack and replica NMOS, so mean - 3 sigma fell below 0.6 V. One clamp serves the
       macro, so this is yield.
     - high
     - The stack is three long PMOS diodes in their own wells (7.8 um2 of gate each), the replica
       is gone, the follower is 1 um long, and the bias chain takes its gates from the first stack
       tap. In the clamp bench with the array and 30 samples at ff, 85 C, 1.08 V, the VDDA sigma
       fell from 16.0 to 2.35 mV and mean - 3 sigma rose from 0.583 to 0.632 V.
     - clamp bench with 30 fixed-seed samples, project row clamp_mismatch
   * - R8
     - The extracted array in the macro runs. ngspice only warns of an ``.ic`` on a missing node and
       drops it, so an array that lost the names q_R_C and qb_R_C would start its latches
       metastable and stall the run.
     - high
     - LVS of the array matches in full, so the extracted nets keep the schematic's names. The
       sign-off command's deck runner gives no figure for a run whose log has that warning. A
       one-off run of a deck with an ``.ic`` on a missing node gave no figure. The project's own
       commands (model, sa_offset, latch_noise) run ngspice themselves, so their runner refuses a
       log with that warning too. The model bench's transistor access run sets every cell of the
       extracted array with ``.ic``.
     - every whole-macro run (pattern, access, retention, sleep_entry, power) on the extracted
       array; tests/test_model.py runs ngspice on a deck with an ``.ic`` on a missing node
   * - R9
     - REF against RBL after extraction. About 10 mV of offset follows each fF of difference, and
       a kit wire load on REF follows the capacitance corner where the extracted RBL does not.
     - high
     - REF is drawn beside RBL through the array with the same neighbours (a VSS shield on both
       sides at the same space), so both extract alike. The REF dummy in the sense amplifier
       matches 16 drawn read-port drains. The offset bench loads RBL and REF with the wire
       capacitance read from the extracted array. The access margin threshold is 75 mV, from the
       specification's offset limit.
     - layout extraction (rbl0 25.98 fF, ref0 26.10 fF); project row ref_match; sa_offset at
       every corner
   * - R10
     - The power bench with the macro broken. A slip that stops writes lowers the power and
       passes, and the VREF source's current was not counted.
     - medium
     - The power run checks every read and every wordline before it gives the power, and adds
       the VREF source's power.
     - power bench; tests/test_power.py has a wrong read that gives no figure
   * - R11
     - A read of a 1 right after a write to the same column, once drawn. A write bitline falling
       after the precharge lets go couples into the floating RBL.
     - high
     - RBL has a VSS shield beside it on both sides in the drawn column. The access bench reads a 1
       right after writes of both data to other rows of the same columns.
     - access bench, ``rbl_droop_mv`` on the extracted array
   * - R12
     - The bitcell judged alone breaks LU.a and LU.b and leaves its bodies untied in LVS.
     - high
     - The drawn cell is judged as a one-cell tile with its tie column, whose schematic is one
       bitcell. The inverter has its own file, included by the bitcell's and listed.
     - drc and lvs of sonde_bitcell_tile and sonde_array in signoff/sonde_array.toml; hold_snm on
       the extracted tile
   * - R13
     - The circuit fault that must move the model. A slower SAE path moves the model and its
       transistor reference alike, so the agreement row alone catches nothing.
     - medium
     - The model bench also prints the model's read margin at SAE (the input difference less the
       75 mV offset allowance, worst bit of the access sequence) and its access time, held by the
       project rows model_read_margin (at least 0 mV) and model_access (at most 5 ns) at every
       corner. The planted slip takes SAE from the early tap inside the control block, which the
       model's timing run instantiates, and drives the read margin to -109 mV at ss (one run of
       the patched copy here). Since the replica read became the default mode, this slip reaches
       only the delay-chain mode, and its own read margin row holds it (R24).
     - [[fault]] tests/faults/control_sae_early_tap.patch, fails = "spec:model_read_margin_chain"
   * - R14
     - The logic fault "a down element counts up" leaves every verdict of the self-test bench
       right.
     - medium
     - The self-test bench compares the controller's 801 busy cycles with a reference March C-
       sequence from sonde.march and counts every differing step. With the planted fault (down
       r1 w0 counting up) every verdict stays right and 160 steps differ. The same slip in down r0
       w1 is also caught by the verdict of the inter-word coupling copy whose aggressor is above
       its victim.
     - [[fault]] tests/faults/bist_down_counts_up.patch, fails = "spec:bist_bench"
   * - R15
     - The layout fault "a tap column left out" leaves LVS matched and LU.b unflagged at this pitch.
     - medium
     - The planted layout fault leaves out one read-port via to RBL, which LVS catches at any pitch.
     - [[fault]] tests/faults/layout_rbl_via.patch, fails = "lvs"
   * - R16
     - The whole CI run on a 2-core machine. The schematic run took 347 CPU minutes, so the drawn
       array, the model and the flow would take CI past 120 minutes there.
     - high
     - Function-only runs take Gear and the default trtol, sleep entry and power a reltol of 2e-3
       as well, the retention run bounds its step by clock breakpoints, the offset bench bisects in
       one run, the planted sense amplifier fault reruns 30 samples at one corner, retention runs
       once at ff and 1.32 V, and .ci/run prints its CPU time. A .ci/run on a clean clone
       took 248 CPU minutes against 347 before, with the drawn array and the clamp and REF rows
       added. With the model, the self-test benches and the flow it took 275 CPU minutes and
       36.7 minutes on 8 cores, so the 200-minute aim is still missed and a 2-core machine would
       need about 140 minutes. The pattern and retention runs take two thirds of it. No fix yet
       for the rest. With the replica read a ``.ci/run`` took 477 CPU minutes on a slower
       machine, where the commit before it took 439, so the gap has grown.
     - doc/simulation_time.rst; the CPU time printed at the end of every CI run
   * - R17
     - The model fault planted where the model's block runs cannot see it.
     - medium
     - The slip is planted in sonde_control, which the model's timing run instantiates with the
       delay chain, decoder, wordline drivers and the sense amplifiers that load SAE. The control
       block already gates SAE with RWLEN, so the slip that the review named first is the design
       itself; the planted one takes the early tap in place of the last. SAE then rises only
       0.13 ns after RWL at ss and the stored 0 is read against a difference of the wrong sign.
       Under the fault the model gives no access time and skips the transistor run, so each
       corner's rerun takes about 35 s. The slip now sits in the delay-chain input of the SAE gate
       (R24).
     - [[fault]] tests/faults/control_sae_early_tap.patch, fails = "spec:model_read_margin_chain"
   * - R18
     - The layout fault as a patch to the layout script. The sign-off command builds nothing, so
       the copy would keep the unpatched GDS.
     - medium
     - The fault's entry gives build = "make layout", and the script writes its GDS by a path
       relative to the project.
     - [[fault]] in signoff/sonde_array.toml
   * - R19
     - The self-test multiplexer's functional leg is never driven by any check.
     - medium
     - The self-test bench writes and reads every word through the functional leg with two data
       patterns (0xA5C3 XOR the word, and its inverse), after reset and again with the
       controller done, and counts every wrong bit of the 1,024 read. A D[3]/D[4] crossing tried
       in a copy gave 64 wrong bits.
     - bist bench, failures figure

Findings on the replica-bitline read
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The read wordline stopped at SAE. SAE is gated by RWLEN, so cutting RWLEN at SAE makes RWL
       and SAE oscillate until CLK falls, and cutting it at the detector leaves SAE too short for
       the sense amplifier to set Q.
     - high
     - The read wordline keeps its whole high phase. SAE is RWLEN AND the detector's output (or
       the last tap with TSEL high), so it falls with RWLEN when CLK falls.
     - access bench in the replica mode at every corner and both temperatures (Q of every bit
       after a read of the opposite data); access_modes run at ss, 85 C in both modes
   * - R21
     - The detector and SAE path do not track the cell. With the kit's gates after the detector,
       a replica of two to four ports fires SAE up to 0.34 ns later than the delay chain at ss.
     - high
     - The detector is one inverter in the replica slice, and SAE comes through two NAND2 and a
       buf_8. Six ports are on, chosen from the replica testbench's times at ss, where four left
       the replica mode 0.29 ns slower than the delay chain. The fall of a 0-reading RBL at SAE and
       the replica mode's access against the delay chain's are rows.
     - project rows replica_fall (every corner), replica_fall_mismatch (sf, 30 samples,
       mean - 3 sigma) and access_replica_over_chain (ss, 85 C, 1.08 V)
   * - R22
     - The energy saving claimed for stopping the wordline early is not there: at most 7 uW, and
       the replica's own RRBL and RRWL add about 50 fJ a read.
     - medium
     - The claim was dropped with the wordline stop. The power run reads in the replica mode and
       counts the replica's energy.
     - power bench (active_power at tt, replica mode)
   * - R23
     - RRBL loaded unlike an RBL. The sense amplifier's input device puts 7 to 11 fF on every
       RBL, and a detector in the control corner would add a long wire to RRBL.
     - medium
     - A replica slice below the replica column holds the precharge and sleep discharge of an RBL,
       a copy of the input device on RRBL, and the detector, so only the detector's output leaves
       it. The replica column is drawn from the bitcell's read port on the RBL track with the same
       VSS shields.
     - project row replica_cap_match (every corner); extracted rrbl wire against rbl0
   * - R24
     - The planted model fault once the replica is the default. The slip in the delay chain's
       tap reaches only the delay-chain mode, which no locked row runs.
     - medium
     - A second fault is planted in the replica slice, whose detector reads RRWL in place of
       RRBL; the model's timing run instantiates the slice, so the replica-mode read margin goes
       negative. The delay-chain slip stays, caught by the delay-chain mode's read margin.
     - [[fault]] tests/faults/replica_detector_rrwl.patch, fails = "spec:model_read_margin";
       [[fault]] tests/faults/control_sae_early_tap.patch, fails = "spec:model_read_margin_chain"
   * - R25
     - What stays on VDD. The control block alone drew 733 nA in sleep, so moving only the
       column, row and timing blocks would have left 1.10 uA. Moving the registers naively is
       unsafe: unpowered at wake, EN and WE can come up as 1 while CLK is high, and with the
       registered SLEEP already low an arbitrary word would take arbitrary data.
     - high
     - The EN, WE, A, D and TSEL registers, the clock buffers, the enable gates and the column,
       row and timing blocks are on VDDP. The SLEEP register, a second register of SLEEP, the
       sleep and precharge drivers and the output latches stay on VDD. The write drivers take
       SLEEP_R from VDD in place of WREN_B, so the write bitlines are held low in sleep and while
       VDDP rises. PCH_B, the one VDD gate with a VDDP input, takes the registered SLEEP as its
       second input, which forces it high. The late copy holds RDEN, WREN and the wordline clamps
       until the first CLK edge after wake.
     - retention run at every corner: at the wake every VDDP register is forced up as a write of
       word 15 with all ones (1.32 V) or as a read of word 0 (1.08 V); project rows
       wake_wordlines (at most 0.1 VDD) and wake_q_held, the locked retention_data (256 bits
       after wake), and wake_write_blocked at ff, 1.32 V with [[fault]]
       tests/faults/sleep_control_no_late_register.patch; project row sleep_current
   * - R26
     - The REF precharge device on VDDP. Its source is VREF, so with its N-well on a collapsed
       VDDP the source junction is forward biased and VREF delivers hundreds of nanoamperes.
     - high
     - The precharge cell's N-well has its own pin, on VDD. PCH_B is driven from VDD and held
       high in sleep, because a low PCH_B would open the REF device from VREF into the
       discharged REF node.
     - retention bench prints the VREF pin current and VDDP in sleep at every corner; the VREF
       current is part of the sleep_current row
   * - R27
     - The retention current over mismatch. The mean over mismatch is about 1.24 times the
       nominal, so 246 nA nominal gives about 325 nA at mean + 3 sigma, against 300 nA.
     - medium
     - The clamp is to hold VDDA at 1.32 V near its 1.08 V level, so the array leaks less at the
       high supply. See the clamp rows for the figures reached.
     - project rows on the clamp bench's current at ff, 85 C, 1.32 V over 30 samples and on the
       total sleep current
   * - R28
     - The output inverters on VDD. With their inputs at a collapsed VDDP both drive VDD into the
       NOR latch, Q and QB go to 0, and at wake the latch settles by mismatch.
     - medium
     - The boundary in each column lies at seta and setb. The StrongARM and its output inverters
       are on VDDP, and only the latch is on VDD, through its own pin (VDDQ).
     - project row wake_q_held (Q keeps its preset through sleep and the forced wake at every
       corner and both supplies) and sleep_entry_q_held (Q through a write, sleep entry and wake)
   * - R29
     - A thick-oxide array header gains nothing, since the array draws its own leakage at VDDA
       whichever device feeds it.
     - low
     - The array header stays sg13_lv_pmos. The periphery header is sg13_hv_pmos, which leaks
       0.014 nA/um off at ff, 85 C, 1.32 V against 4.3 nA/um for the lv device.
     - project row wake_vddp (VDDP within 2% of VDD before the first access edge at ss, -40 C,
       1.08 V, from a collapsed VDDP in the retention run)
