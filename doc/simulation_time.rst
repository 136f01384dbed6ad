Simulation time
===============

The whole-macro testbenches simulate about 3,800 PSP devices, and ngspice evaluates every device at
every time step, so their CPU time is set by the number of time points. The runs that judge a
function (pattern, retention, sleep entry) or an average (power) take the default trtol with Gear
integration, and sleep entry and power also take a reltol of 2e-3. The runs that measure a time
(access, and the offset bench's sense delay) keep trtol=1 and the default reltol.

Each change below was run at tt with ``signoff sim signoff/sonde_ram.toml BENCH --corner tt`` on one
ngspice thread, with up to seven other simulations sharing the 8 cores, before and after, on the
same netlist. Bit counts must agree exactly, and times and power within 1%.

Options of the function-only runs
---------------------------------

These runs used the schematic macro with estimated wire loads, as landed before the array was drawn.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Before
     - CPU before
     - After
     - CPU after
     - Figures at tt, before and after
   * - pattern
     - trap, trtol=1, TMAX 0.5 ns
     - 21.6 min
     - trap, default trtol, reltol=2e-3, TMAX 1 ns
     - 12.1 min
     - 512 and 512 bits
   * - retention
     - Gear, trtol=1, TMAX 20 us
     - 9.5 to 10.1 min
     - trap, default trtol, reltol=2e-3, clock breakpoint every 1 ns
     - 5.7 min
     - VDDA 0.8363 and 0.8363 V at 1.08 V, 1.0212 and 1.0212 V at 1.32 V; 256 and 256 bits at
       both supplies
   * - sleep_entry
     - trap, trtol=1, TMAX 0.5 ns
     - 2.6 min
     - trap, default trtol, reltol=2e-3, TMAX 1 ns
     - 1.8 min
     - 16 and 16 bits
   * - power
     - trap, trtol=1, TMAX 0.5 ns
     - 7.2 min
     - Gear, default trtol, reltol=2e-3, TMAX 1 ns
     - 5.1 min
     - 124.2 and 123.7 uW from VDD (0.4% apart)

The retention run needs a TMAX of 20 us for its 2 ms settling window. With the default trtol and
no other bound, ngspice then took steps of up to 3.5 ns while the clock ran, and every read after
the first returned 0 at 1.32 V (136 of 256 bits). The clock's PWL source now carries a point every
nanosecond after the settling window, and these breakpoints bound the step as a TMAX of 1 ns would.

On the extracted array the trapezoidal rule stopped the pattern run at 51 ns with "timestep too
small" on VREF, as it had stopped the power run on the schematic. Gear runs both. The trapezoidal
rule with xmu=0.45 ran the pattern in 15.2 CPU minutes and with trtol=3 in 18.4, against 16.5 for
Gear, so Gear was kept for every function-only run.

On the extracted array at tt
----------------------------

.. list-table::
   :header-rows: 1

   * - Testbench
     - CPU a run
     - Figures at tt
   * - pattern (Gear)
     - 16.5 min
     - 512 bits
   * - retention (Gear), each supply
     - 7.4 min
     - VDDA 0.8369 V at 1.08 V, 1.0221 V at 1.32 V; 256 bits at both
   * - sleep_entry (Gear)
     - 2.1 min
     - 16 bits
   * - access (trap, trtol=1, 11 cycles), each temperature
     - 5.2 min
     - 2.354 ns at -40 C and 2.725 ns at 85 C, 1.08 V

The access run grew from 9 to 11 cycles to read a 1 right after writes of both data. On the
schematic it then took 4.5 CPU minutes a run, against 3.1 to 3.6 minutes with 9 cycles.

In the first whole sign-off run on the extracted array, Gear with reltol=2e-3 stopped the pattern run
at ss at 171 ns and the retention run at ss, 1.08 V at 2.0001 ms, both with "timestep too small" on
VREF. At ss the pattern run took 17.4 CPU minutes with the default reltol and 26.8 with trtol=1 and
reltol=2e-3, and the retention run 8.2 and 10.6 minutes, and every one of these read all its bits.
The pattern and retention runs therefore take the default reltol.

Whole sign-off run
------------------

The CPU time of each run below is its wall time in the sign-off of a ``.ci/run`` on a clean clone
of commit 3853a26, which took 36.7 minutes and 275 CPU minutes on 8 cores (16,380 s user and 115 s
system), beside the same figure from the ``.ci/run`` of commit 640f404, before the model, the
self-test controller and the flow were added, which took 33.3 minutes and 248 CPU minutes. Both
gave the same transistor figures. Wall time stands for CPU time only while every core runs one
thread. The flow ran on every core for about 1.5 minutes of the later run, so some of its
pattern and retention runs shared a core then, which accounts for only part of their 10% and 7%
rise. The rest is run-to-run spread, which was 5% between earlier runs.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU a run
     - CPU in all
     - CPU a run, commit 640f404
   * - pattern
     - 5
     - 20.0 min
     - 100.0 min
     - 18.2 min
   * - retention
     - 10
     - 8.3 min
     - 83.3 min
     - 7.8 min
   * - access
     - 10
     - 4.5 min
     - 45.2 min
     - 4.6 min
   * - sleep_entry
     - 5
     - 2.0 min
     - 9.8 min
     - 1.8 min
   * - power
     - 1
     - 4.9 min
     - 4.9 min
     - 4.6 min
   * - model
     - 5
     - 4.7 min at tt, 25 s elsewhere
     - 6.4 min
     - not run
   * - sa_offset
     - 155
     - 2.9 s
     - 7.6 min
     - 2.9 s
   * - clamp
     - 60
     - 6.5 s
     - 6.5 min
     - 6.4 s
   * - clamp_startup
     - 5
     - 21 s
     - 1.7 min
     - 22 s
   * - hold_snm, latch_noise, write_margin
     - 300, 10, 30
     - 0.4 to 1 s
     - 3.3 min
     - 0.4 to 1 s
   * - bist
     - 1
     - 11 s
     - 0.2 min
     - not run
   * - bist_flow
     - 1
     - 84 s of wall time on every core
     - 
     - not run

The planted faults took 80 s on 8 cores: the sense amplifier fault's 30 samples, the model fault's
five corners of block runs and the self-test fault's bench. The aim of 200 CPU minutes is missed
by about 75 minutes, which the pattern and retention runs set, and a machine with 2 cores would
need about 140 minutes. A later ``.ci/run`` on a clean clone of commit f5796f8 gave the same
values in 37.2 minutes and 277 CPU minutes (16,484 s user and 134 s system).

The replica-bitline read
------------------------

The replica read adds devices to every whole-macro run (the TSEL register, the SAE gate, the
replica wordline driver, the slice and the 32 devices of the replica column: 4,064 devices
against 3,957) and three benches of its own. The whole CI run was measured on one machine before
and after, each ``.ci/run`` on a clean clone with nothing else running, except three profiling runs
of the pattern deck in the last 15 minutes of the later one:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU in all, commit 47a36be
     - CPU in all, commit 3100d6a
   * - pattern
     - 5
     - 144.4 min
     - 157.1 min
   * - retention
     - 10
     - 135.6 min
     - 138.0 min
   * - access
     - 10
     - 78.0 min
     - 80.1 min
   * - access_modes (new)
     - 1
     - 
     - 7.4 min
   * - sleep_entry
     - 5
     - 19.2 min
     - 19.3 min
   * - power
     - 1
     - 8.0 min
     - 8.2 min
   * - model
     - 5
     - 10.5 min
     - 8.8 min
   * - replica (new)
     - 35
     - 
     - 3.4 min
   * - clamp_startup
     - 5, then 7
     - 3.1 min
     - 4.7 min
   * - planted faults, wall time on 8 cores
     - 3, then 4
     - 115 s
     - 337 s
   * - whole run
     - 
     - 439 CPU minutes, 57.6 minutes
     - 477 CPU minutes, 69.7 minutes

The earlier run took 277 CPU minutes and 37.2 minutes on the machine of the runs above, so this
machine runs the same work about 1.6 times slower, and the unchanged benches (sa_offset, clamp,
hold_snm) moved by as much. On the same machine the replica read costs 38 CPU minutes (8.7%),
against the 10 minutes budgeted for it. The parts are:

- Pattern runs, 13 minutes. A profile of the first 700 ns at tt (``rusage all``) gave 21,233 Newton
  iterations against 20,420 (4% more) and 32 ms an iteration against 30.5 ms, from the 2.7% more
  devices and the replica's switching. Holding the input copy's floating source in the slice
  changed neither.
- access_modes, 7.4 minutes: the one whole-macro run that the delay-chain mode keeps.
- Planted faults, about 8 minutes. The detector slip reruns the model at five corners. The
  delay-chain slip does not fail at tt, where the margin stays at +9 mV, so the model there still
  runs the transistor access.
- The replica bench, 3.4 minutes for its 35 runs, and the start-up rows at 1.32 V, -40 C with the
  tighter tolerances, 1.6 minutes.
- The model bench fell by 1.7 minutes. Its timing deck now times one read in each mode from an
  operating point that holds the registers, instead of four 20 ns cycles, and its transistor
  access at tt runs six cycles instead of eleven: 292 against 458 CPU seconds at tt and 59
  against 77 at ss, with every time within 1% but the delay-chain SAE at tt (-1.03%, since the
  gates' inner nodes keep charge from earlier cycles in the long deck).

Cuts tried after the whole run
------------------------------

Each was run once with ``signoff sim`` on a copy of the project, one ngspice thread a run, five
runs sharing the 8 cores, on the extracted array.

- Pattern, Gear with reltol=2e-3: stopped again at ss at 171 ns with "timestep too small" on
  VREF (3.5 CPU minutes to the stop).
- Pattern, Gear with reltol=2e-3, abstol=1e-13 and chgtol=1e-16, at tt and at ss, and with
  reltol=2e-3 and backward Euler (maxord=1) at ss: none had ended after 17 minutes, against
  17.2 to 17.7 minutes for the landed options in the first of the two CI runs, so they were
  stopped; none could have saved more than 4%.
- Retention at ss, 1.08 V, Gear with reltol=2e-3, abstol=1e-13 and chgtol=1e-16: 256 bits and
  VDDA 0.7977 V, in 15.1 CPU minutes against 7.7 and 7.8 for the landed options in the two CI runs.

None was taken.

Operating point of the whole-macro decks
----------------------------------------

The operating point of every whole-macro deck warns of a singular matrix at one cell node of the
extracted array and then at an inner node of one array device (``xram.xarray.qb_11_7`` and
``x517`` in the pattern deck at tt on this branch, other cells in other runs). No node floats. A
scan of the flattened pattern deck finds a DC path from each of its 1,796 nodes to a source
through channels, junctions, resistors and sources, and the operating point puts every node of
the array at a rail. The warning comes from the first Newton step, which starts every node
at 0 V. VDDA starts there too, so the pull-up of each cell's high node has no gate drive and every
device on that node is off, and the solver meets its first zero pivot at whichever such node the
ordering of the extracted netlist puts first. The named cell therefore changes from one
extraction to the next. ngspice then falls back to gmin stepping, which finds the intended state.

This was checked on decks of the extracted array alone, with the low node of each cell held by
``.ic`` as in ``benches/initial_state.sp``:

.. list-table::
   :header-rows: 1

   * - VDDA from
     - Operating point
   * - an ideal source
     - 13 Newton iterations
   * - the 4 um header
     - gmin stepping, 147 iterations
   * - the header, with ``.nodeset v(vdda)`` or a ``.nodeset`` of every high node
     - 14 Newton iterations

In the whole pattern deck the same ``.nodeset`` of VDDA moves the warning to an inner node of a
sense amplifier's input device, and gmin stepping still takes over (315 iterations against 218),
so the periphery fails the first Newton step as well. A ``.nodeset`` in place of ``.ic`` left all
256 cells at their metastable point (0.466 V), as the design failure notes record. Nothing was
changed, because the warning hides no fault.

The warning costs little, but the operating point does not. It takes 24 CPU seconds of a pattern
run at tt (218 iterations) and 26 of a sleep entry run, because ngspice rebuilds the row of each
of the 296 held nodes in every iteration, which makes an iteration cost 111 ms against 29 ms with
no ``.ic``. Over the 33 whole-macro runs of CI that is about 13 CPU minutes.

Solver trials on a window of the pattern run
--------------------------------------------

The profile of the landed pattern run (Gear, default trtol and reltol, TMAX 1 ns) gives 20% of its
time points rejected and 4.2 Newton iterations a point. The trials below change one option each
and run the pattern deck to 470 ns (23 cycles, the checkerboard written and the first three
words read, 48 bits) on this branch, by hand with ``rusage all`` after ``run``, one ngspice thread,
up to seven other simulations on the machine. The edge shift is the largest move of any of the
output and wordline edges against a run with trtol=1, as a share of the edge's delay from its
clock edge.

.. list-table::
   :header-rows: 1

   * - Options at tt
     - Transient CPU
     - Time points (rejected)
     - Newton iterations
     - Bits
     - Largest unselected wordline
     - Edge shift
     - At ss
   * - Gear, trtol=1 (reference)
     - 710 s
     - 6,525 (1,593)
     - 23,551
     - 48
     - 22.1 mV
     - 
     - not run
   * - landed: Gear
     - 389 s
     - 3,223 (597)
     - 13,643
     - 48
     - 19.8 mV
     - 10.5 ps (1.9%)
     - 371 s, 2,965 points (481), 48 bits
   * - itl4=3, 6 or 20
     - 383 to 416 s
     - 3,223 (597)
     - 13,643
     - 48
     - 19.8 mV
     - as landed
     - not run
   * - Gear, maxord=3
     - 401 s
     - 3,223 (597)
     - 13,643
     - 48
     - 19.8 mV
     - as landed
     - not run
   * - TMAX 2 ns
     - 395 s
     - 3,061 (594)
     - 13,187
     - 48
     - 20.1 mV
     - as landed
     - not run
   * - trapezoidal, xmu=0.3
     - 269 s
     - 2,210 (257)
     - 9,930
     - 48
     - 15.2 mV
     - 130 ps (9.8%)
     - stopped at 191 ns, "timestep too small" on VREF
   * - trapezoidal, xmu=0.2
     - 304 s
     - 2,160 (259)
     - 10,598
     - 48
     - 15.3 mV
     - 171 ps (12.7%)
     - 316 s, 2,125 points (246), 48 bits, 11.1 mV, edge shift 232 ps (12.4%)
   * - chgtol=1e-13
     - 248 s
     - 1,594 (72)
     - 8,659
     - 48
     - 15.6 mV
     - 511 ps (23%)
     - not run
   * - data, address and control edges of 0.2 ns (clock 0.1 ns)
     - 395 s
     - 3,177 (589)
     - 13,479
     - 48
     - 19.7 mV
     - as landed
     - not run

The iteration limit (itl4) of 3, 6 or 20 gave the same counts to the iteration. A point takes 4.2
iterations on average, so the limit does not act in these runs at all, and this was not followed
further. The counts with maxord=3 are the same as well, because ngspice raises the order of Gear
only from one to two. A TMAX of 2 ns saves 5% of the points, since 11% of the accepted points sit
at TMAX in the quiet half-cycles, and no measurable CPU. The input edges add about 15 time points
after each input change, and doubling their rise time saved 1.4% of the points. The trapezoidal
rule with a low xmu and a looser chgtol take far fewer points, but they move the edges by 10% to
23% of their delay, where the landed Gear run lies within 2% of the run with trtol=1, and the
trapezoidal rule with xmu=0.3 stopped at ss. None of these was taken for the pattern run.

The access run's step
---------------------

The access run measures a time, so it keeps the trapezoidal rule with trtol=1, and trtol sets the
step wherever the circuit moves. Between the edges TMAX bounds it, so a TMAX of 1 ns in place of
0.5 ns was run at 1.08 V, 85 C, the whole access deck by hand on this branch:

.. list-table::
   :header-rows: 1

   * - Corner
     - TMAX
     - CPU
     - Time points (rejected)
     - t_access_ns
     - rbl_fall_mv
     - Bits
   * - tt
     - 0.5 ns
     - 288 s
     - 1,920 (548)
     - 2.6670
     - 391.46
     - 80
   * - tt
     - 1 ns
     - 280 s
     - 1,776 (550)
     - 2.6678
     - 391.47
     - 80
   * - ss
     - 0.5 ns
     - 348 s
     - 1,956 (555)
     - 3.2993
     - 
     - 80
   * - ss
     - 1 ns
     - 332 s
     - 1,838 (556)
     - 3.2993
     - 
     - 80

The access time moves by 0.03% at tt and not at all at ss, and the last of the four timed reads
by 0.3% at ss. The access deck (``benches/tran_access.sp``) therefore takes TMAX 1 ns, which saves
6 to 8% of its time points and 3 to 5% of its CPU, about 3 CPU minutes over the ten runs of CI.
The model bench runs the same deck at tt for its transistor access. The access_modes deck keeps
0.5 ns, since it was not run.

Clock breakpoints of the retention run
--------------------------------------

The retention run at tt, 1.08 V (the landed deck by hand on this branch) takes 35 CPU seconds for
its operating point in sleep (339 iterations), 7 s for the 2 ms settling window (122 time points)
and 22 s for each of its 21 cycles (175 time points a cycle), against 17 s and 112 points a cycle
in the pattern run. The settling window is therefore cheap, and the cycles set the cost. The clock
source carries a point every nanosecond while the cycles run, to bound the step as a TMAX of 1 ns
would, but each point is a breakpoint, and after a breakpoint ngspice restarts at first order with
a tenth of the last step. A quiet nanosecond then takes four or five time points instead of one.

With a point every 2 ns instead, the step grows back from each restart over two nanoseconds, so a
quiet span takes about half the points. The largest step while the cycles run was 1.05 ns,
against 0.53 ns with a point every nanosecond, so the run is bounded about as the pattern run is
by its TMAX of 1 ns. The whole retention run was run both ways by hand:

.. list-table::
   :header-rows: 1

   * - Run
     - Clock point every
     - CPU
     - Time points (rejected)
     - Newton iterations
     - Figures
   * - tt, 1.32 V
     - 1 ns (landed)
     - 578 s
     - 4,142 (799)
     - 17,867
     - VDDA 0.9352 V, 4.439 nA, 256 bits, largest unselected wordline 30.8 mV
   * - tt, 1.32 V
     - 2 ns
     - 538 s
     - 3,289 (825)
     - 16,270
     - the same to the last digit printed
   * - ss, 1.08 V
     - 2 ns
     - 542 s
     - 3,134 (595)
     - 15,645
     - VDDA 0.7977 V, 0.081 nA, 256 bits, 20.0 mV, the VDDA of the landed run in the CI run

It saves 21% of the time points and 7% of the CPU at tt, and it was taken
(``sonde/retention.py``, ``STEP_NS = 2.0``) with the gated periphery. In the CI run of that
version the retention run at tt, 1.32 V then stopped at the first read after wake (2.00008 ms)
with "timestep too small" on VREF. A copy of that deck with points every 1 ns ran past that time,
as did a copy with points every 2 ns but without the forced register states at wake, and a copy
with 10 Ohm of wire between VREF and its MIM capacitor stopped at the same time. The points are
every 1 ns again.

Sleep entry folded into retention
---------------------------------

The sleep entry run could become the first cycles of the retention run: start awake, write the
word, register SLEEP, settle for 2 ms and wake, and read the word back among the 16 reads. The
retention run would grow by the idle cycle, the write and the cycle that registers SLEEP, and it
runs ten times where sleep entry runs five. Measured at tt on this machine:

.. list-table::
   :header-rows: 1

   * - Run
     - Operating point
     - CPU a cycle
     - Whole run
   * - sleep_entry (8.5 cycles, Gear, reltol=2e-3)
     - 26 s
     - 10.5 s
     - 123 s
   * - retention, each supply (21 cycles after 2 ms)
     - 35 s
     - 22 s
     - about 510 s

Dropping the five sleep entry runs saves 5 x 123 = 615 s. Three more retention cycles cost
10 x 3 x 22 = 660 s, or 612 s with a clock point every 2 ns, and two more (no idle cycle after
the operating point) cost 440 s. The fold therefore ranges from a loss of 45 s to a saving of
175 s at tt, at most about 5 CPU minutes in CI, because a retention cycle costs twice a sleep entry cycle and the
retention run is made at both supplies. Its gain would be coverage (the word written before
sleep then survives the whole 2 ms at both supplies), not CPU. A folded run must also settle
VDDA from VDD instead of from its operating point, which costs little, since the 2 ms window takes
122 time points. The fold was not made, since it saves at most 5 CPU minutes.

The gated periphery
-------------------

The gated periphery adds about 300 devices to every whole-macro run (the two headers, the sleep
control and its registers, the wordline clamps and the clock gate) and no whole-macro run: its
sleep current and wake checks ride on the retention run, and the sleep current against
temperature (``make sleep_current``) and the power split (``make power_breakdown``) run outside
CI. The clamp bench gains the 30 samples of its retention current row. The wall time of each run
in the sign-off of the ``.ci/run`` of commit 8296173 on this machine (8 cores, one ngspice thread a
run), beside the same figures from the run of commit 3100d6a:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU in all, commit 3100d6a
     - CPU in all, commit 8296173
   * - pattern
     - 5
     - 157.1 min
     - 113.4 min, one run stopped at 633 ns
   * - retention
     - 10
     - 138.0 min
     - 102.2 min, one run stopped just after wake
   * - access
     - 10
     - 80.1 min
     - 64.0 min
   * - sleep_entry
     - 5
     - 19.3 min
     - 13.2 min, one run stopped at 132 ns
   * - clamp
     - 60, then 90
     - 
     - 11.2 min
   * - sa_offset
     - 155
     - 
     - 10.3 min
   * - power
     - 1
     - 8.2 min
     - 7.5 min
   * - model
     - 5
     - 8.8 min
     - 7.3 min
   * - access_modes
     - 1
     - 7.4 min
     - 5.3 min
   * - hold_snm, clamp_startup, replica, the others
     - 
     - 
     - 12.9 min
   * - whole run
     - 
     - 477 CPU minutes, 69.7 minutes
     - 343 CPU minutes, 57.3 minutes

The pattern, retention and access runs took a quarter less CPU than in the run of commit 3100d6a,
though they hold more devices. The access step accounts for a little of it and the three runs that
stopped early for some more; the rest was not profiled. The two CI runs were made on this kind of
machine on different days. The aim of 200 CPU minutes is still missed.
