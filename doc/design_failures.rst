Design failures
===============

Each entry gives what failed in simulation, its cause and the fix. The run that showed it is
named so that it can be repeated.

Transient stalled by metastable latches
---------------------------------------

The access bench at tt, -40 C and 85 C, 1.08 V stopped at 8.3 ns with "timestep too small" on
node VREF. Replacing the poly source resistor by an ideal one, or the MIM decoupling by a MOS
capacitor, did not move the failure, and with VREF ideal the same stop was reported on CLK. A dump
of every node showed the cause: the operating point had left all 256 unwritten cells at their
metastable point (0.41 V on both nodes), and they resolved together at 8 ns. The retention bench
stopped the same way 260 ns after its first clock edge. ``.nodeset`` did not help, because the
operating point fell back to gmin stepping and dropped it. Every whole-macro bench now holds the
low node of each cell, output latch and register at VSS with ``.ic`` (``benches/initial_state.sp``),
which leaves the high nodes and VDDA free to find their own levels. With that, the trapezoidal rule
runs the access bench through and gives an access time within 0.4% of Gear's.

Wordline enable far later than the address
------------------------------------------

The first delay chain had six long-channel stages before the early tap and four more before the
last tap. The pattern bench at tt showed the row select settled 0.37 ns after the clock reached
the chain while WLEN rose 1.9 ns after the clock, so 1.5 ns of access time was spent waiting. The
chain now has two stages of about 0.3 ns to the early tap and two more to the last tap.

Write-margin bench wrote the stored value first
-----------------------------------------------

The first write_margin run at sf found no second flip in any sample. The data source drove the true
bitline high in the first ramp, so the first ramp wrote the value the cell already held. The data
source polarity was inverted, so the first ramp writes a 0 and the second a 1.

Series diode clamp could not hold both retention rows
-----------------------------------------------------

A clamp of two diode-connected devices from VDD to VDDA makes VDDA follow VDD, so a clamp sized
for 0.6 V at ss and sf, -40 C, 1.08 V leaves VDDA near 1.0 V at ff, 85 C, 1.32 V, where the array
alone would exceed 300 nA. The clamp is now a diode stack from VSS, biased from VDD by a chain of
long PMOS devices with their gates at VSS, setting the gate of an NMOS follower from VDD to VDDA.

First follower clamp too close to both limits
---------------------------------------------

The first cut (a 12-device bias chain and a 3 um follower) gave VDDA 0.626 V at ff, 85 C, 1.08 V
and 271 nA at ff, 85 C, 1.32 V in the clamp bench. The chain was lengthened to 16 devices, the
stack moved to long-channel PMOS diodes and the follower widened to 6 um, which gave 0.643 V and
266 nA. The bias chain has only about 0.2 V of headroom, so its current nearly doubles from 1.08 V
to 1.32 V and VDDA at ff rises by 0.115 V. A bias current that does not depend on VDD needs a
self-biased reference with its own start-up check, which has not been tried.

Clamp start-up from 0 V at ss, -40 C
------------------------------------

A second clamp instance started with VDDA and the stack at 0 V did not reach a first operating
point at ss, -40 C. With its cells set to 0 V by ``.ic`` the transient then stopped with
"timestep too small" at 2.8 us. At tt and at ff, 1.32 V the same instance reached 0.6 V in about
2.2 us and settled within 1.6 mV of the preset one. The instance was taken out of the clamp bench
so that the bench runs at every corner, and the cold case was listed as open. The start-up bench
that followed (``benches/tran_clamp_startup.sp``, VDD and the registered SLEEP ramped from 0 V in
10 us) first left all 256 cells at their metastable point at fs, with VDDA stuck at 0.53 V, and
stopped with "timestep too small" at 10.7 us at sf. Each cell's low node now has 100 MOhm to VSS,
which picks its state and carries femtoamperes once the cell holds, and the run takes trtol=1
with Gear and reltol=1e-4. VDDA then reaches its settled level within 1 ms at every corner.

Output latch driven directly by the StrongARM outputs
-----------------------------------------------------

With the SR latch gates on the StrongARM outputs, their load depended on the stored state and the
decision showed a hysteresis of about 60 mV in the sa_offset bench. Inverters now isolate the
StrongARM outputs from the latch.

Ideal resistor in the offset bench
----------------------------------

The sa_offset bench fed VREF through an ideal 1 kOhm resistor while the macro benches use the
kit's poly resistor. It now uses the same rppd device. With it the offset sigma at ff fell from
9.61 mV to 8.84 mV (``signoff sim signoff/sonde_ram.toml sa_offset --corner ff``), so the kickback
recovery of VREF reaches the offset figure. The access bench keeps the larger values for its sense
margin threshold.

Latch mismatch reached the input undivided
------------------------------------------

With a 4 um / 0.25 um input pair and a 4 um / 0.5 um latch NMOS, the offset sigma was 8.6 mV at
ff over 30 samples. Runs with mismatch on one pair of devices at a time gave 5.5 mV from the input
pair, 5.1 mV from the latch NMOS and 3.7 mV from the latch PMOS. The inputs sit within 60 to
120 mV of VDD, so the pair runs at a high overdrive and enters triode early, and the latch NMOS
mismatch reached the input multiplied by 1.4 instead of divided. The pair is now 12 um / 0.2 um,
whose low overdrive divides the latch NMOS mismatch by 1.4 to 2.7, and the latch NMOS is
3 um / 0.3 um. The sigma is 5.0 to 5.6 mV at every corner and the energy of a read fell from 90 to
77 fJ at tt (``signoff sim`` of sa_offset with the array's wire loads from a stand-in extraction).
The wider pair adds about 6 fF to RBL and REF and raises the kickback from 230 to 340 mV at tt.
Read access at 1.08 V moved by -56 to +45 ps, slower only at -40 C at ss and sf, and its worst
case, ss at 85 C, fell from 3.26 to 3.25 ns.

Undecided bisection trials
--------------------------

With mismatch on the latch NMOS alone, 2 of 30 samples of the first sizes at ff had a bisection
trial in which outa and outb stayed balanced near 0.5 V for the 8 ns that SAE was high, and with
the new sizes 1 of 150 samples did (ff, sample 9). In that sample the undecided input lay within
0.05 mV of the switching point, and trials 0.1 mV either side decided. Run again with 20 ps steps,
the same sample decided every trial and gave -5.98 mV, 0.12 mV from the undecided input. The
balance was therefore held by Gear's long steps, which damp a latch whose regeneration time
constant is far shorter than the step. An undecided trial is now run again with 20 ps steps, and
only a trial that stays undecided fails the run.

Bisection trials disturbed VREF
-------------------------------

The first bisection trials started from an operating point with the precharge off and turned it
on at the start of the trial. The clock feedthrough of the REF precharge device into the VREF
decoupling recovered with a time constant of about 1 ns, so a trial with 1 ns of precharge read
the offset 0.2 to 0.5 mV lower at ss than one with 3 ns. The trials now start with the precharge
already on in the operating point. With that, 1 ns and 3 ns of precharge give the same offset,
and in the two samples compared the bisection agrees with a ramp of 0.5 mV steps to within its
step.

Settling measured through the clock edge
----------------------------------------

The first-precharge settling of REF read 10.1 ns at ss and sf, longer than the precharge itself.
The search window ran to the clock's mid-swing, and the clock buffer's feedthrough dips REF by
3 mV just before that, so the last crossing of the 2 mV band was the dip. The window now ends when
the clock source starts to rise, and REF settles within 1.1 ns at every corner.

Write bitlines of mirrored columns shorted in the extracted array
-----------------------------------------------------------------

The first ``signoff run signoff/sonde_array.toml --only drc,lvs`` reported wbl1 and wbl2 shorted,
and so on for each pair of mirrored columns. The Via1 cuts of the two write bitlines stood exactly
0.22 um apart, the minimum space, and Magic's GDS reading merged them into one cut across both
tracks. The cell was widened by 10 nm to 2.88 um with its geometry centred, so these cuts stand
0.23 um apart.

Metal1 pads under their minimum area
------------------------------------

The same run reported 512 M1.d errors in the array. The pads that take RBL and its REF twin down to
the read port were 0.405 um by 0.21 um, under the 0.09 um2 minimum. Both were lengthened to 0.44 um.

Retention run with loose steps lost every read after the first
----------------------------------------------------------------

With the default trtol and the 20 us TMAX that the 2 ms settling window needs, the retention run at
tt, 1.32 V took steps of up to 3.5 ns while the clock ran, and every read after the first returned
0 (136 of 256 bits). The clock's PWL source now carries a point every nanosecond after the settling
window, so these breakpoints bound the step there, and the run reads 256 bits at both supplies.

Trapezoidal rule stalled on VREF
--------------------------------

With the default trtol and reltol=2e-3, the trapezoidal rule stopped the power run on the schematic
at 191 ns and the pattern run on the extracted array at 51 ns, both with "timestep too small" on
VREF. Gear integration runs both and gives the same bits and power, so the function-only runs use
Gear.

Retention clamp under mismatch
------------------------------

The first clamp bench with mismatch gave the landed clamp a VDDA of 0.6310 V mean and 16.0 mV sigma
at ff, 85 C, 1.08 V over 30 samples, so mean - 3 sigma was 0.583 V (``signoff sim
signoff/sonde_ram.toml clamp --corner ff``). The minimum stack NMOS and the replica NMOS set VDDA,
and the array's own mismatch raised its leakage by about 19%. The stack is now three long PMOS
diodes in their own wells, the replica is gone and the follower is 1 um long, which gives 0.6388 V
mean and 2.35 mV sigma.

Bias chain current set by gate tunnelling
-----------------------------------------

Lengthening the bias chain with its gates at VSS stopped lowering the retention current at ff,
1.32 V, which levelled off at 252 to 257 nA. Each device of W 0.15 um and L 10 um tunnels about
0.12 nA into its grounded gate at ff, 85 C. The chain's gates now sit on the first stack tap, about
0.54 V up, which cuts the tunnelling to 0.13 nA in all and the chain current to 5.7 nA at 1.32 V.
A chain gated from VDDA was tried first and rejected, because VDDA rang down to 0.51 V at sleep
entry at ff and the chain also stayed off while the macro was awake.

Clamp bench operating point at ss, -40 C
----------------------------------------

The operating point of the clamp bench at ss, -40 C fell into gmin stepping and took 220 s. A first
guess for VDDA (``.nodeset``) and KLU bring it to 10 to 30 s.

Clamp start-up run stalled at a crossing
----------------------------------------

In ``make crossings`` the clamp start-up run at ff, 1.32 V, 85 C with slow resistors and
capacitors stopped with "timestep too small" at 1.3 us on the bias chain. With TMAX bounded at
1 us instead of 2 us the same run reached 0.7734 V (``signoff sim`` of that crossing), and the
bound became 1 us.

The next whole ``make crossings`` run then stopped the start-up run at ff, 1.32 V, -40 C at 7.6 us,
inside the VDD ramp, which had run with 2 us. The step had grown across the ramp, where the
bias chain's gates follow VDD. The ramps of VDD and SLEEP now carry a point every 0.25 us, which
bounds the step while they rise, and TMAX is 2 us again after them. That ran both crossings, but
the sparse solver then stopped at ss, 1.32 V, -40 C at 14 us as VDDA rose through 0.55 V, with a
TMAX of 1 us as well. At that crossing alone KLU, reltol=1e-4, backward Euler (maxord=1) and a
tighter abstol and chgtol each ran, while rshunt=1e12 and gmin=1e-10 stopped as before. Of KLU,
backward Euler, KLU with backward Euler, and the tighter abstol and chgtol, run with ngspice on the
decks of the five sign-off corners and the eight crossings, KLU and the tighter tolerances ran all
thirteen; backward Euler stopped at sf and KLU with backward Euler at ss, 1.32 V, -40 C. The
start-up run now takes KLU, the cheaper of the two. Every figure that
ran before and after agrees within 0.2 mV, and the five sign-off corners give the same four
digits as before (``signoff sim signoff/sonde_ram.toml clamp_startup``).

CI printed a CPU time of zero
-----------------------------

The first ``.ci/run`` on a clean clone with the drawn array ended with "CPU time of the run's
processes (user, system): 0m0.000s 0m0.000s", against 14,725 s user from ``/usr/bin/time``. The
script read ``times`` through a command substitution, which runs it in a subshell with no
children. It now writes ``times`` to a file and prints the children's line.

Model parameters lost on the way to Icarus Verilog
--------------------------------------------------

The first model bench at ss gave a model access time of 2.282 ns, while the same parameters typed
by hand gave 2.810 ns. The wordline and SAE times came from numpy, and the bench wrote each
parameter override with Python's ``repr``, which prints a numpy number with its type name, so
iverilog did not read those values. The bench now writes every override as a plain number. The
first version of the model's access testbench also printed nothing, because it waited on an
expression of ``$realtime``, which no event ever wakes. It now waits with a delay.

Replica mode slower than the delay chain at ss
----------------------------------------------

The first replica slice had a detector inverter of L 0.2 um sized for matching (1.2 um PMOS,
0.4 um NMOS), four replica ports on, and SAE gated by a kit a22oi_1 driving an inv_8. The replica
testbench (``sonde/replica.py``, run by hand with ngspice at each corner on the extracted wire
loads) put SAE 0.55 ns after RWL at tt and 0.92 ns after it at ss, -40 C, where the delay chain
fires 0.45 ns after RWL, so the replica mode was 0.47 ns slower against a budget of 0.2 ns. The
detector and SAE path took 0.39 ns at tt and 0.66 ns at ss. A probe of each stage at tt gave
0.14 ns for the detector into its 9 fF wire, 0.13 ns for the a22oi_1 pulling down the input of
the inv_8, and 0.09 ns for the inv_8 into SAE. Three inverters in the slice in place of one cut
RRBL's load but not the delay. The detector is now one inverter of L 0.13 um with a 2 um PMOS,
which drives its wire, and the SAE gate is a NAND2 of DET and the replica enable, a NAND2 that
merges it with the delay chain's term, and a buf_8. With six ports on, SAE follows RWL by
0.36 ns at tt and 0.61 ns at ss, -40 C in the same testbench, and the whole-macro run at ss,
85 C, 1.08 V reads 0.06 ns faster in the replica mode than in the delay-chain mode.

Replica bitline heavier than a read bitline
-------------------------------------------

With the L 0.2 um detector the replica testbench's capacitance deck gave RRBL 46.5 fF against
41.4 fF for RBL at tt, 5.2 fF over the 2 fF budget, averaged over levels from VDD down to VDD/2.
At the level nearest the detector's trip point its gain multiplied its gate-drain capacitance,
which read 57 fF at ss at that level alone. Near the trip point that charge belongs to the
detector's switching, which the replica's timing and the fall rows already carry, while the
budget is about the lines' own load. The capacitance is now averaged over the top fifth of the
swing, where the sense amplifier decides. There RRBL lies 0.96 to 1.06 fF above RBL at every
corner with the present detector, whose gate area (0.31 um2) is about that of the first. Over
the whole swing down to VDD/2 the same detector reads 2.0 fF above RBL at tt and 4.0 fF at ss.
The extracted RRBL wire is within 0.02 fF of RBL's.

Clamp start-up stalled after the replica column was added
---------------------------------------------------------

Once the drawn array carried the replica column, the new row clamp_startup_cold stopped at ss,
1.32 V, -40 C with "timestep too small" at 15.85 us on VDDA, with the same options (Gear,
trtol=1, KLU) that ran every corner and crossing before. A copy of that run with reltol=1e-4 and
one with abstol=1e-14 and chgtol=1e-16 both ran through. reltol=1e-4 had stopped at sf before,
so the start-up run now takes KLU with the tighter abstol and chgtol. Its figures at the five
corners at 1.08 V are the same to four digits as before (``signoff sim
signoff/sonde_ram.toml clamp_startup --corner CORNER``), and it gives 0.9117 to 0.9878 V at
1.32 V, -40 C.
