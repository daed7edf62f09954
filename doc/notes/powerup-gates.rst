Follower gates uncharged after a power-up
=========================================

The powerup deck ramps VDD and VREF from zero in 1 us with PD held low and starts an 80 mV rms
25 MHz burst 112 ns after READY. On the cells of commit 4caf90c it gave FLAG 808.0 ns after the
burst at slow, against the 600 ns of the latency row (447.9 ns at typical, 448.0 ns at fast).
The judged windows after READY read -53.4, -21.7, +35.4 and +64.8 mV at slow, where a settled
window reads +82 mV. These figures and the ones below come from `signoff sim signoff/alkid.toml
powerup --corner C` (alkid_core extracted, the other blocks schematic).

Cause
-----

Nothing precharges the NMOS follower couplings of alkid_conveyor (XCNP and XCNN, 1.5 pF each)
when the supply comes up with PD low. Power-down holds GNREF, and through XRNP and XRNN the
gates GNP and GNN, at VDD, close to their level, so every release from power-down found them
charged. From a power-up they start at 0 V and GNREF, fed by XMSR's single replica current of
4.6 uA at slow, has to charge them. SETTLE's fast path ties the gates to GNREF, which was itself
the slow node. At slow, READY rose with GNP at 0.26 V and GNREF at 0.45 V against 0.94 V, and
VG's swing was within 2% only about 1 us after READY (conveyor and bias alone, scratch runs).

Every whole-macro deck started from the power-down operating point, and the only deck that
ramps the supply (function) checked wake and latency only after a later power-down.

Fix
---

- A gate detector in alkid_conveyor. A copy of the replica stack with its NMOS gates on GNP and
  GNN runs while SETTLE is high, and its current, mirrored from the output header's supply, is
  compared with half of the NMOS line's current. GATEOK rises once the copy carries two thirds
  of the replica current, with the gates 10 to 20 mV below their level.
- A charge boost of about four replica currents into GNREF while SETTLE is high and GATEOK is
  low. It is off in steady state, so the gate level and the conveyor's rows do not move.
- alkid_top passes the bias block's BIASOK to the sequencer only with GATEOK, and holds the
  sequencer in reset until then. Once READY is up the check no longer counts, so a common-mode
  step at the pins cannot reset the frames.

Two first tries were dropped. Six replica stacks switched in by SETTLE made GNREF stiff, but
after a release they pulled GNREF below its level before the bias had come up, and VG's swing
in the first judged window read 1.4% low where it had read 0.6% high. Holding GNREF at VDD until
BIASOK, as power-down does, delayed the release case: VG's swing read 5.8% high at the first
judged window.

The first cut of the detector drew its mirror from VDD and held DET down with a long NMOS whose
gate sat at VDD. It added 63 nA to the power-down current at fast (0.825 against 0.762 uA), most
of it the mirror's subthreshold current and that NMOS's gate current, so the mirror now hangs from
the output header and the pull-down is gone. Its new nodes also had no wire loads, and the supply
deck at typical then stopped with a too small time step 45 ns after release. Wire loads of 2 to
5 fF on them, as on the block's other nodes, let it run through.

Results
-------

Powerup deck, working tree after commit 4caf90c:

========  =================  ======================  ===========  ============
corner    READY (ns)         first judged window     settled      FLAG (ns)
========  =================  ======================  ===========  ============
slow      970.5 -> 1150.5    -53.4 -> +80.0 mV       +82.6 mV     808.0 -> 448.0
typical   770.5 -> 910.4     +32.0 -> +75.2 mV       +70.8 mV     447.9 -> 448.0
fast      790.4 -> 790.4     +96.0 -> +98.1 mV       +71.0 mV     448.0 -> 448.0
========  =================  ======================  ===========  ============

At slow GATEOK rose 3 ns after the supply reached 1.14 V, and in the first judged window GNP was
1.3 mV below its settled mean and VG's swing 0.5% low. A release 110 ns after a 10 ns supply
step with PD high at slow (scratch run of the same deck) gave READY 80 ns later than before
(410.5 against 330.5 ns) and a first judged window of 79.4 mV against 72.0 mV, with 82.5 mV
settled. A release 200 ns after the 1 us ramp was unchanged (READY 1430.5 ns, window 79.8 mV).
pdrel at slow read ready_after_release 410.28 ns and settle_margin -179.83 ns, as before.

Not mended here
---------------

With VREF rising in proportion to VDD, the bias block's supply detector, which compares 0.476
VDD with VREF, passes at any supply, so BIASOK rose at VDD 0.93, 0.76 and 0.68 V at slow,
typical and fast. At typical and fast GATEOK then passes early too, and READY rose with the
supply at 1.09 and 1.04 V. The gates then follow the supply's last rise: in the first judged
window GNP read 9.7 mV (typical) and 19.3 mV (fast) below its settled mean, and VG's swing 2.2%
and 4.1% low. At fast that window read +38% (98.1 against 71.0 mV) before and after this change,
from the rest of the chain. The latency row is met at every corner, but READY does not yet wait
for the supply when the host's reference ramps with it.
