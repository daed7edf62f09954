Sequencer lost after a reset in ngspice
=======================================

The first burst, tones and crest decks ran several transients in one deck, with alterparam and
reset between them. From the second transient on, ngspice reported mismatched XSPICE and
co-simulator input and output counts (4/0 and 7/0) for the d_cosim instance, and the runs gave
no value.

Cause
-----

ngspice's reset does not bring back a d_cosim instance that runs Icarus, so the sequencer is gone
after the first transient.

Fix
---

A first repair ran each deck as one transient of segments, with a power-down ending every
segment. That gave the segments different histories: the MIM couplings, VR, Cint and HOLD keep
their charge through a short power-down, so only the first segment started from power-up. In
crest, a second sine read -14.9% against the first, as the triangle and square did.

Each segment of burst, tones and crest is now its own ngspice run, started by
scripts/segments.py from the same power-down operating point (doc/notes/defined-start.rst) and released at the same clock phase,
so every segment has the same history and the sequencer starts from its reset. crest reads the
sine first and last, and the project row crest_repeat holds the two within 1%. The trip bench has
no sequencer and keeps its alterparam and reset loop.
