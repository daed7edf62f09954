Bias lines slow after release at the slow corner
================================================

The startup bench read 271.6 ns from PD release to both line currents within 2% at slow, against
150 ns (144.8 ns at typical, 149.3 ns at fast), from `signoff sim signoff/alkid.toml startup`.

Cause
-----

The waveforms at slow showed the core settled 70 ns after release and the VBP line at 0.546 V, 50
mV under its final level, 70 ns after release: the line current overshot to 1.84 times its final
value. Two things made it slow.

- The boost comparators' output nodes (pbo, nbo) were pulled by half copies of 1 uA branches and
  took about 20 ns to turn the boost off, while the boost slewed the 8 pF line at 27 mV/ns.
- The VBP line then recovered only through its two-finger diode, with a time constant near 55 ns.

Fix
---

- XMPL and XMNS have four unit fingers, which halves the recovery time constant.
- The comparators' output mirrors are full copies (XMBOA, XMBOB, XMBMB and the VBN side), so the
  boosts turn off within a few ns of the crossing.

A VBN driver of two fingers as well was tried and dropped: it loaded pbias, slowed the core and
kept BIASOK low on the supply ramp.

========  ============  =========  ================  ==============
corner    release (ns)  ramp (ns)  bias current (uA) PD leak (nA)
========  ============  =========  ================  ==============
slow      147.3         27.2       41.1              0.5
typical   136.1         23.1       62.9              10.7
fast      140.2         15.8       95.4              301.9
========  ============  =========  ================  ==============

The cost is about 14 uA at typical and 47 nA of leakage in power-down at fast. The bias block now
draws 62.9 uA at typical against the 40 uA of the plan, and the margin to the 150 ns row at slow
is under 3 ns.
