Bias core creeping after the kick
=================================

startup.release_ns read 152.3 ns at typical against the 150 ns row (142.2 ns at slow, 148.3 ns
at fast), from `signoff sim signoff/alkid.toml startup`.

Cause
-----

A hand run of the startup deck at typical showed both line currents 6% low 70 ns after release,
with the boosts already off. From there the core itself (nbias and pbias) crept up its last 5%
with a time constant near 45 ns, and the lines followed it. The kick had let go early, at nbias
0.33 V against 0.40 V, because XMSN, a full unit, outweighs the weak pull-up XMSP long before
the core reaches its current.

Fix
---

XMSN is 1.75u wide (7/8 of a unit), so the kick holds until the core is close to its current.
It still carries several times XMSP's current at the final nbias, and the bias current is
unchanged (61.56 uA at typical, 39.47 uA at slow), which shows that the kick is off in steady
state.

We tried 1.5u and 1u as well. They gave 64 ns and 113 ns at typical but 155 ns and 170 ns at
slow, where the core then arrives before the line boosts turn off and the VBP line undershoots
by 36 mV and recovers through its diode. A weaker VBP boost (XMBP at 1.5u and 2u length) did not
help at slow.

Results
-------

Schematic, `signoff sim signoff/alkid.toml startup --corner C -j 1`:

========  ============  =========  ===========  ================
corner    release (ns)  ramp (ns)  BIASOK (ns)  bias current (uA)
========  ============  =========  ===========  ================
slow      148.0         26.5       93.9         39.5
typical   135.8         23.4       73.2         61.6
fast      139.0         15.9       58.7         93.4
========  ============  =========  ===========  ================

The row (150 ns) is now met at every corner. At slow the release is 6 ns later than before
(142.2 ns) and 8 ns above 140 ns, because the line recovery after the boosts sets it there.
