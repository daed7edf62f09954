Frames running before the supply is up
======================================

The powerup_quiet deck ramps VDD from zero and VREF from zero to 0.5 V together over 1 us with
PD held low, drives CLK, PD and THR from kit buffers on the same rising supply, and applies a 30
mV rms 25 MHz tone throughout. On the cells of commit 3d56a76 (`signoff sim`, alkid_core
extracted, the other blocks schematic) it gave one hit at fast in the 20 judged frames, where the
quiet row allows none. READY rose at 730 ns with VDD at 0.964 V and VREF at 0.365 V. The first
judged window read +6.9 mV where a settled window reads about -24 mV, and the next one -19.8 mV.
Typical (READY at 1.117 V) and slow (READY at 1.14 V) gave no hit.

Cause
-----

The bias block's supply check compares 0.476 VDD with VREF. A reference that rises in proportion
to VDD passes it at any supply, and the VREF detector, which trips at 0.36 to 0.42 V with the
supply at its level, passed at about 0.26 V while the supply was at 0.7 V. GATEOK passes early
too, because the follower gates' level follows the supply. So READY rose with 0.36 V of the ramp
still to come. Once SETTLE opens, the squarer's gate couplings carry VG's rise and lag the rise
of VGN and VGP, both devices conduct above their bias, and the first judged window, which ran
across the end of the ramp, read high.

Every other 30 mV deck starts from the power-down operating point with the supply at its level,
and the powerup deck runs only an 80 mV burst, where a high window only speeds the flag.

Fix
---

alkid_bias now also checks the supply against a bandgap bridge of its own, which does not use
VREF. Two vertical PNPs (pnpMPA, one unit and 24 units) take their current from the supply
through equal rppd resistors, with 7 segments more in the wide one's branch. The two emitter
nodes cross where VDD = VEB1 + (R1/R2) VT ln 24, about 1.04 V at 27 C, and an NMOS comparator
reads them. Its output, levelok, is a fifth input of the BIASOK gate, and once it is high it
shorts 3 of the 22 segments of R1, which lowers the trip by 25 to 36 mV. The bridge and the
comparator are switched off in power-down.

A passive bridge trips at VEB plus a PTAT term, so its temperature coefficient is about (trip -
1.24 V) / T, and the trip falls from cold to hot. The slow corner is cold at 1.14 V and the fast
corner hot at 1.32 V, so the trip is set to stay clear below 1.14 V cold and as high as it can be
hot.

The first cut took its comparator's tail from VBN, ran the bridge at 0.7 uA a branch with 436
kohm and a 256 um2 input pair, and held levelok low until a detector saw VBN. After a release
from power-down BIASOK then came 352 ns (typical) and 607 ns (slow) later, against 64 and 81 ns
before (`signoff sim` of the startup deck), which would have delayed READY. The bridge's time constant
and the wait for VBN set that time. The bridge now runs at about 2 uA a branch into a 16 um2
pair, and the comparator's tail is a resistor from the pair's sources, so it works as soon as the
bridge is up. In power-down both mirror gates and the comparator's output sit at VDD, so after a
release the output stays at not-OK until the side with more current turns its own mirror on. A
second cut clamped those nodes to VDD with the pair and the output mirror still returning to VSS,
and their leakage added 170 nA to the bias block in power-down at fast. Switches in the tail
and under the output mirror now break both paths. A cut that swapped the comparator's sides, so
that its output idled low at not-OK, needed a pull-down on that output, which moved the trip up
by about 50 mV, and was dropped.

Results
-------

The detector's trip in a slow supply triangle (25 mV/us, as in the startup deck) and its time
after a release from power-down, from a scratch deck of alkid_bias alone (schematic) on the
cells of this change:

=================================  ===========  ===========  =================  ===============
corner                             trip up (V)  trip down    levelok after      other checks
                                                (V)          release (ns)       after release
=================================  ===========  ===========  =================  ===============
typical (tt, 1.2 V, 27 C)          1.035        1.003        47                 64
slow (ss, 1.14 V, -40 C, wcs)      1.074        1.049        68                 80
fast (ff, 1.32 V, 85 C, bcs)       0.998        0.962        32                 52
ss, 1.14 V, 85 C, bcs              1.014        0.979        49                 77
ff, 1.14 V, -40 C, wcs             1.060        1.034        61                 60
=================================  ===========  ===========  =================  ===============

The crossing ff at -40 C is the only case where levelok comes last, by 1 ns. The kit has no
mismatch model for pnpMPA, so the trip's spread from the PNPs is not simulated. Every 0.1 mV of
VEB mismatch between Q1 and Q2 moves the trip by about 0.4 mV, an estimate from the bridge's
resistor ratio that was not simulated.

The powerup_quiet deck before (`signoff sim` on commit 3d56a76) and after the change (CI on a
clean clone of commit 4d4d1a9), with alkid_core extracted and the other blocks schematic. The
windows are INT less HOLD before the first three strobes after READY, and the first is
discarded.

========  ==================  =====================  ==========================  =====
corner    READY (ns)          VDD at READY (V)       windows 1, 2, 3 (mV)        hits
========  ==================  =====================  ==========================  =====
slow      1170.5 -> 1170.5    1.140 -> 1.140         -32.5, -35.6, -34.9 (same)  0 -> 0
typical   930.5 -> 1030.4     1.117 -> 1.200         -9.7, -27.1, -28.6 ->       0 -> 0
                                                     -25.1, -29.3, -29.1
fast      730.5 -> 930.4      0.964 -> 1.228         +13.3, +6.9, -19.8 ->       1 -> 0
                                                     -3.9, -23.0, -24.2
========  ==================  =====================  ==========================  =====

At every corner READY now comes with less than 0.1 V of the ramp to go, and the first judged
window starts after the ramp has ended. In the powerup deck (80 mV rms burst) the first judged
window at fast now reads 72.9 mV against 71.1 mV settled, where it read 98.2 mV against 71.0 mV
on commit 5c610c5, and FLAG still comes 448.0 ns after the burst at every corner.

Costs, from the same CI run against the one on commit 5c610c5:

- Active current at typical 387.7 uA against 373.8 uA. The bias block draws 76.4 uA against
  62.5 uA in the startup deck, so the detector takes 13.9 uA.
- Power-down current at fast 0.797 uA against 0.785 uA.
- ready_after_release 410.29, 190.38 and 190.33 ns at slow, typical and fast, as before. BIASOK
  in the startup deck rises 80.6, 64.0 and 51.6 ns after a release, against 80.5, 64.0 and
  51.5 ns.
- The detector's devices take mismatch draws ahead of the chain's, so the 20 samples of
  trip_mismatch are new draws. Sample 16 reads -1.69 dB, outside the specification's 1.5 dB,
  and is listed in signoff/pending. Its zero-signal window is 11 mV (24%) above nominal, where
  the other 19 samples lie within 5 mV, while its squared term is within their spread. An
  operating point of that draw (a scratch run of the CI deck) puts the DAC's level at 141.2 mV
  against 156.0 mV nominal.
- At slow the loops deck's operating point after its transient failed to converge, and it now
  runs with 1e12 ohm from every node to ground.
