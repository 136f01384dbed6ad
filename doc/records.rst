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
