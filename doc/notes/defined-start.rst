Defined start of the whole-macro decks
======================================

The whole-macro decks (wake, quiet, pdrel, supply, frame and each segment of burst, tones and
crest) started from a 20 ns supply ramp with PD rising alongside. At slow (ss, 1.14 V, -40 C)
the operating point at time zero failed gmin and source stepping, and ngspice took its transient
fallback, which signoff notes because it can leave a node floating or a latch metastable. At
typical and fast the same decks converged directly.

Cause
-----

We cut the deck down block by block at slow. Without alkid_core the operating point converged,
and within the core the integrator was the cause. At time zero the co-simulated sequencer has not
run yet, so its bridges drive SETTLE, RST and SAMPLE low. The dump switch and HOLD's sampler are
then open, and INT and HOLD hang on MOS gates, MIM plates and switches that are off. At -40 C
their leakage is far below gmin, so the matrix is close to singular. A zero supply at time zero is
no better, because every device is off.

Fix
---

- The macro closes the dump and the sampler itself in power-down: RSTB is a NOR of the
  sequencer's RST and PD, and the sampler's driver an OR of SAMPLE and PD (cells/alkid_top.sp;
  the chain fixture uses the same cells with PD low). INT, HOLD and VR then sit on the VR diode
  in power-down, whatever the sequencer's outputs are at power-up. The RTL already holds RST and
  SAMPLE high while PD is high, so nothing changes once the sequencer runs.
- Every whole-macro deck holds the supply at VDD and PD high from time zero, so the operating
  point is the macro's power-down state, and releases PD at t_release. The start-up from a
  supply ramp is judged by the startup bench (bias_startup_ramp) and the function deck.
- The decks run with ngspice's KLU solver (the configurations' spice options). With the sparse
  solver the slow deck still needed more than the default 100 iterations for the operating
  point; KLU converged it by dynamic gmin stepping, and it gives the same waveforms (INT less HOLD
  equal to 1 uV in a 1.2 us chain run) about 20% faster.
