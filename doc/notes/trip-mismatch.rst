Trip spread over mismatch samples near the 1.5 dB limit
=======================================================

The clean-clone CI run on commit 22f41c9 (schematic) gave trip_mismatch from -1.60 to +1.55 dB
over its 20 samples, where the run before the gate-resistor change had given -1.41 to +0.69 dB.
The design had not become worse: the kit draws mismatch per device in netlist order, so removing
two rhigh devices gave every later device a new draw. Running the first-cut cells again with the
same trip script gave a sigma of 0.61 dB against 0.70 dB for the new draw
(`signoff sim signoff/alkid.toml trip`). At about 0.65 dB sigma, 20 samples within 1.5 dB pass only
about two times in three.

Cause
-----

The spread was split by leaving the kit's mismatch on in one block only (instance parameter
mm_ok=0 on every other device, eight seeds each, window transients of the trip bench; a scratch
study, not a bench of the project). RMS trip error: latch offset 0.39 dB, DAC 0.31 dB, squarer
0.29 dB, conveyor 0.26 dB, integrator 0.11 dB, bias and VT loops 0.08 dB. The latch offset
sigma was about 4 mV, mostly from the 0.13 um regeneration pairs. Inside the DAC, the level
mirror XMPX against XMPG, which sets the units' overdrive, gave the largest part.

Fix, attempt 1
--------------

- Latch: input pair 16u x 0.5u, PMOS regeneration pair 8u x 0.5u, NMOS pair 4u x 1u. The offset
  sigma over 20 samples fell from 3.95 to 2.83 mV, and the decision takes 2.0 ns at slow and
  2.2 ns at typical after the strobe, against 20 ns before the sequencer reads it.
- DAC: the level mirror XMPD, XMPX and XMPG has twice the area (0.7u x 2.8u).
- Both squarer mirrors were tried at two to four times their area; the squarer's share fell only
  from 0.29 to about 0.23 dB and T2's step current at fast fell from 3.6 to 1.5 uA, so that change
  was taken back.

`signoff sim signoff/alkid.toml trip` then gave -1.24 to +1.53 dB, sigma 0.62 dB: sample 7, whose
window slope is 22% below nominal, still misses by 0.03 dB. The row stays in signoff/pending. The
next attempts are the DAC level mirror (degenerated, or the two branches merged) and the
conveyor's follower bias, whose weak-inversion replicas set G.

Attempts 2 and 3
----------------

- Attempt 2 (commit f751915): latch input pair 32u x 1u, squarer mirrors 1.2u x 4u and 0.6u x
  16u, HOLD sampler sized for the 10 ns dump. `signoff sim signoff/alkid.toml trip --corner
  typical` on commit 3629eaa gave 15 of 20 samples from -1.05 to +0.57 dB, sigma near 0.48 dB,
  with latch offsets within 3.7 mV. Five samples gave no value, because the offset staircase
  opened 100 ns after SETTLE and its first windows still carried the bias lines' settling.
- Attempt 3 (branch bias): DAC units and their replicas of four times the area at the same
  W/L, and a degenerated level mirror. The same command on that branch, before the rebuilt
  conveyor was merged, gave 19 of 20 samples from -0.94 to +1.01 dB, sigma about 0.42 dB.

With the rebuilt conveyor, the new bias cells and the gate bias filters merged (commit
e7308d4), the trip bench gives no value at any sample, nor with `--samples 0`. The latch now
turns between -17.9 and -10.5 mV of INT less HOLD in the nominal run, where it turned near
+3.6 mV before, and the first window of the fine staircase reads 4 mV off its drawn step, so
the fine stage cannot resolve the turn. The cause of the shift is not found yet. The row stays
in signoff/pending, with attempt 3's figure as its best.

The shift's cause and the figure
--------------------------------

The shift came from the drawn latch. Its two halves saw unequal coupling between X1, X2, OUTA,
OUTB and TAIL, and the extracted latch decided high with INT 10 to 19 mV below HOLD. The latch is
now drawn as one half and its mirror image (doc/notes/latch-layout-symmetry.rst), and its
extracted offset lies within 0.4 mV of the schematic's. The trip bench now takes the latch offset
from one staircase of 1 mV steps and reads windows 6 and 7. CI on a clean clone of commit
4b9854c gave 20 of 20 samples from -0.85 to +0.60 dB (RMS 0.38 dB), so trip_mismatch is met, with every
window pair within 0.21%.
