Records outside CI
==================

These runs are too long for every CI run, or are made once to confirm a row. Each names the command
that made it, and you can repeat it on the same version.

Sense amplifier offset over 100 samples
---------------------------------------

The worst corner of the 30-sample offset rows is ff (6.31 mV). Over 100 fixed-seed samples at ff
(``make sa_offset_100``, with the wire loads of the extracted array) the offset sigma is 6.65 mV
and the mean -0.67 mV, and the samples run from -20.0 mV to +20.0 mV. The limit is 10 mV and the
design target 7.5 mV.

Crossings
---------

``make crossings`` ran every block's shortest bench at the eight crossings of the specification's
ranges, four crossings at once on two cores each, in 24 minutes and 122 CPU minutes on 8 cores.
It stopped the clamp start-up run at ff, 1.32 V, -40 C with a time step too small, and the
start-up deck was mended. Once the replica read was added, every bench was run again at every
crossing in two reruns, which the table records by their folders:
``python3 -m sonde.crossings -j 1 --parallel 3 --bench replica access clamp_startup`` (24 minutes),
and ``python3 -m sonde.crossings -j 2 --parallel 4 --bench hold_snm write_margin latch_noise
sa_offset clamp model`` (25 minutes). Every row of the table meets its limit at every crossing.
Two of the start-up crossings (ff and ss, 1.32 V, -40 C) are also rows of CI now. The crossings of
fast MOS with slow resistors and capacitors and the reverse stay in this record only, since a row
there needs a sign-off corner that the locked limits do not have.

Model random run
----------------

``make model_random`` runs the real-number model with its typical parameters (those of the model
bench's block runs at tt) through 100,000 random cycles in Icarus Verilog, with a fixed seed of 1:
about 44 % reads, 38 % writes, 12 % idle cycles and 6 % sleep cycles that carry a write which the
registered SLEEP must block. Some idle cycles change TSEL, so reads run in both timing modes. Every
word is written first, and the testbench keeps its own copy of the memory and checks each read just
before the edge that follows it. The run on this version checked 43,964 reads, 22,057 of them in
the delay-chain mode, with 2,973 changes of TSEL, and found 0 errors. A copy of the model whose
writes drop bit 3, run for 2,000 cycles, gave 394 errors, so the check does see a wrong bit.

Model at the crossings
----------------------

The second crossings rerun above ran the model bench alone at the eight crossings, from block
decks without the transistor access run. Its read margin is 45 mV in both modes at every crossing,
and its access time at most 3.221 ns (ss, 1.08 V, 85 C), so its rows hold there. Against the
whole macro's access times of the first rerun, at the same supplies and temperatures, the model is
2.1% to 3.1% fast at every crossing, for example 3.221 against 3.299 ns at ss, 1.08 V, 85 C and
1.347 against 1.383 ns at ff, 1.32 V, -40 C. At tt it is 1.79% fast.
