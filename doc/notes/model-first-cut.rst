Model against the chain, first cut
==================================

The real-number model (model/alkid_model.sv) takes its parameters from block runs at the corner
(scripts/model.py) and is held to the chain's window voltages at code 0 from 30 to 120 mV rms.
Four misses came up before it held within 10% at the three corners. Their figures come from
`signoff sim signoff/alkid.toml model --corner C` on the working tree before commit 4c60a4e,
the model against the chain with the extracted core and the other blocks schematic.

Block currents read too early
-----------------------------

The squarer's mean current was first read 360 to 520 ns after SETTLE fell. VG's mean level
drifts by 30 mV after SETTLE with a time constant near 120 ns at slow, and the gate couplings
pass the drift to T1 and T2, so T1's mean current was still 12% below its settled value. The
block runs now read 680 to 840 ns after SETTLE, with the tone crossing zero as SETTLE falls,
and the bench prints how far the current moved over the four periods before
(block_settle_pct, 0.83 to 0.86% in CI on a clean clone of commit 7582221).

Window offset of the dump
-------------------------

With the square law alone the model read 1.1 mV (6.6%) above the chain at 30 mV and typical.
The dump switch and the sampler leave INT about 0.8 mV below HOLD as each window opens (1.4 mV
at slow). The model now takes this offset, VINJ, from the latch's step staircase in the chain:
the line through the staircase's windows gives the window at zero current, less the residual
current's share, and its slope gives INT's capacitance again (6.27 against 6.29 pF from the AC
run at typical).

VR and HOLD at 120 mV rms
-------------------------

At slow the chain's windows at 120 mV rms fell from frame to frame and read 38% below the model.
This was a fault of the integrator, not of the model (doc/notes/vr-sink.rst).

Halves of the squarer
---------------------

Each half is measured alone, with the other half's gate bias moved off. With a 0.35 V move the
off half still conducted at the peaks of VG at 90 mV rms at fast, where VGN sits at 80 mV, and
the two halves read 10% above both together; the model was 11.7% above the chain. A 0.5 V move
keeps the off half 0.18 V past VG's peak, and the halves then sum within 0.9% of both together.

Result
------

In CI on a clean clone of commit 7582221 (extracted core, other blocks schematic), the model's
window pairs against the chain's windows 8 and 9:

.. list-table::
   :header-rows: 1

   * - corner
     - 30 mV
     - 45 mV
     - 60 mV
     - 90 mV
     - 120 mV
   * - slow
     - +1.0%
     - +1.1%
     - +1.3%
     - +1.9%
     - +6.5%
   * - typical
     - +1.2%
     - +0.7%
     - +0.7%
     - +1.0%
     - +2.5%
   * - fast
     - -2.1%
     - 0.0%
     - +1.2%
     - +0.6%
     - -6.1%

At 120 mV the square law fitted at 45 and 90 mV is extrapolated: at slow HOLD still lags INT
by 9 mV after the largest dumps, and at fast T1 and T2 lose more of their k at high overdrive
than the fit carries.
