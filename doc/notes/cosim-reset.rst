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

Each of these decks runs one transient made of segments. A power-down ends every segment and a
release starts the next, on the same clock phase, so the sequencer starts each segment from its
reset. The trip bench has no sequencer and keeps its alterparam and reset loop.
