Bias release late at the fast, low-supply, hot crossing
=======================================================

startup.release_ns read 166.7 ns at ff_hot_low (ff, 1.14 V, 85 C, bcs passives) against 150 ns,
with 135.8, 148.0 and 139.0 ns at typical, slow and fast.

Cause
-----

A hand run of the startup deck at ff_hot_low showed the kick off 14 ns after release, with nbias
at 0.27 V against its final 0.388 V. The core then crept up with a time constant near 26 ns and
both lines followed it, so the line currents were still 1.5% and 2.5% low 160 ns after release.
The kick lets go once XMSN, a 7/8 copy of the core's NMOS, outweighs the pull-up XMSP. At 1.14 V
XMSP carries less, and with the bcs rppd the core's final current is the largest of all corners,
so the kick stopped at a small fraction of that current.

Fix
---

- XMSP is 6.5u long in place of 10u, so the kick holds until the core is closer to its current.
- The VBP boost pair is skewed 2:1 (XMBB 3u) in place of 6:5. A stronger pull-up alone (8u)
  gave 153.9 ns at ff_hot_low but 151.0 ns at slow, where the core arrives while the VBP boost
  is still on and the line undershoots by 28 mV. With the larger skew the boost lets go earlier.

The pull-up's own current runs from VDD to VSS through XMSN while the bias is on, and raises the
block's current by about 0.9 uA at typical. It is off in power-down, so the leakage is unchanged.

We also tried 6u with a 3:2 skew, which gave 137.2 ns at ff_hot_low but 155.2 ns at slow, and 7u
with a 2:1 skew, which gave 150.4 ns at ff_hot_low.

Results
-------

Schematic, `signoff sim signoff/alkid.toml startup --corner C -j 1` and `signoff sim
build/crossings/crossings.toml startup --corner ff_hot_low -j 1`:

===========  ============  =========  ===========  =================  ============
corner       release (ns)  ramp (ns)  BIASOK (ns)  bias current (uA)  PD leak (nA)
===========  ============  =========  ===========  =================  ============
typical      88.3          22.9       64.0         62.5               10.7
slow         147.7         25.0       80.5         40.3               0.5
fast         107.6         15.6       51.5         94.5               301.9
ff_hot_low   145.9         22.6       58.9         86.5               273.0
===========  ============  =========  ===========  =================  ============

The margin at slow stays near 2 ns, where the VBP line's recovery through its diode still sets
the time.

With this bias and the DAC of doc/notes/dac-mirror-headroom.rst, `signoff sim
signoff/alkid.toml pdrel --corner C -j 1` reads settle_margin_ns of +21.9, +110.4 and +63.1 ns at
typical, slow and fast.
