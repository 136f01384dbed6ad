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
