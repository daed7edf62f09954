Chain fixture frame and forced INT
==================================

The first chain fixture, which the trip, trim and noise benches share, ran the dump from the
middle of the strobe and measured the latch offset by forcing INT through 10 ohm.

Cause
-----

Its RST pulse fell 20 ns before each frame's end, so the dump started while STROBE was still
high and the latch decided on a moving INT. The 10 ohm forcing held INT as an ideal source,
which removed Cint's charge sharing with the sampler and the latch's kickback on INT, both
present in operation.

Fix
---

The fixture's frame follows rtl/alkid_seq.sv: eight cycles of window, a 10 ns strobe, then a
10 ns dump. INT is never forced. For the latch offset a bench current into INT steps by a fixed
amount every frame, changing halfway through the dump, so each window integrates one known
current on Cint and INT floats as it does in operation. The trip bench reads INT less HOLD just
before each strobe, and the decision 6 ns after it, on one staircase of 37.5 nA steps (1 mV a
window) from -9 to +3 mV after three frames of rest. Only if the decision does not turn there, a second run takes a coarse
staircase of 150 nA steps and then a fine one of 19 nA steps across the step where it turned.
The window voltages are read in windows 6 and 7, once the couplings and VG's mean have settled,
and the bench prints window_agree_pct, the largest difference between the two.
