Bias and VT loops: failures of the first cut
============================================

Each case below was met in block benches at typical, slow or fast (signoff sim, schematic).

Beta multiplier near 1 uA
  Cause: the kit's w is the total width of all fingers, so w=2u ng=4 gave a ratio of 1.
  Fix: w=8u ng=4, and the same rule for every multi-finger unit.

Bias lines slew-limited
  Cause: one unit diode drove about 40 unit gates (5.2 pF), which took over 230 ns.
  Fix: line drivers of two fingers with comparator boosts. A strong boost overshot VBP by
  300 mV, so the boost devices are weak (0.5u x 1u and 0.5u x 2u).

Core creeping after release
  Cause: five PMOS unit gates on the core's own PMOS gate node.
  Fix: the boost tail was moved to the VBP line.

BIASOK high at 0.54 V on the supply ramp
  Cause: detector outputs floated, or were clamped to the OK level, while the supply was low.
  Fix: every detector defaults to not OK through weak pulls and power-down clamps. BIASOK now
  rises at 1.08 to 1.11 V, and stays low with VREF at 0.25 V.

PMOS replica at the wrong drain voltage
  Cause: body effect of the PMOS follower put the replica's VSD at 0.77 V instead of 0.6 V.
  Fix: the follower has its own well and is 80u x 0.3u, which gives 0.68 V.
