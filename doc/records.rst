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
It stopped the clamp start-up run at ff, 1.32 V, -40 C with a time step too small. After the
start-up deck was mended, ``python3 -m sonde.crossings --bench clamp_startup -j 1 --parallel 3``
reran that bench alone at every crossing, and every row of the table then meets its limit. The
table is in the crossings document. The start-up case stays in signoff/pending, because a row at
a crossing needs a sign-off corner that the locked limits do not have.

Model random run
----------------

``make model_random`` runs the real-number model with its typical parameters (those of the model
bench's block runs at tt) through 100,000 random cycles in Icarus Verilog, with a fixed seed of 1:
about 44 % reads, 38 % writes, 12 % idle cycles and 6 % sleep cycles that carry a write which the
registered SLEEP must block. Some idle cycles change TSEL, so reads run in both timing modes. Every
word is written first, and the testbench keeps its own copy of the memory and checks each read just
before the edge that follows it. The run on this version checked 43,964 reads, 22,057 of them in
the delay-chain mode, with 2,973 changes of TSEL, and found 0 errors. A copy of the model whose writes drop bit 3, run
for 2,000 cycles, gave 394 errors, so the check does see a wrong bit.

Model at the crossings
----------------------

After the model bench was added, ``python3 -m sonde.crossings --bench model -j 1 --parallel 4`` ran
it alone at the eight crossings in 1 minute and 4 CPU minutes. Its read margin is 45 mV and its
access time at most 3.205 ns (ss, 1.08 V, 85 C) at every crossing, so both of its rows hold there.
The crossings run the model from block decks alone, without the transistor access run, so the
whole macro's access times of the earlier crossing run, at the same supplies and temperatures, are
the reference. The model is faster than the transistors by 2.6% to 3.6% at every crossing, for
example 3.205 against 3.321 ns at ss, 1.08 V, 85 C and 1.384 against 1.424 ns at ff, 1.32 V,
-40 C. At tt it is 2.63% fast.
