Sequencer not found in a checkout whose path holds capitals
===========================================================

A scratch copy of the project in a folder named with a capital letter ran the pdrel segments
with READY never rising: the segment log held "/work/scratch/s3/e/build/rtl/alkid_seq.vvp:
Unable to open input file", with the folder's name in lower case.

Cause
-----

scripts/segments.py wrote the sequencer's path into each segment deck as an absolute path, in
the d_cosim .model card, and ngspice lower-cases the strings of a .model card. signoff's own
decks reach the compiled RTL through a link in the run folder, so they were not affected.

Fix
---

segments.py links build/rtl/alkid_seq.vvp into each run folder and names it ./alkid_seq.vvp in
the deck, as signoff does, and refuses a fixture that names $ROOT for anything else. The tones
segments ran in a copy under a folder named Upper (`signoff sim signoff/alkid.toml tones
--corner fast`, extracted core, other blocks schematic) and raised FLAG 350.31 ns after each
burst.
