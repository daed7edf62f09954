Follower gates uncharged after a power-up
=========================================

The powerup deck ramps VDD and VREF from zero in 1 us with PD held low and starts an 80 mV rms
25 MHz burst 112 ns after READY. On the cells of commit 4caf90c it gave FLAG 808.0 ns after the
burst at slow, against the 600 ns of the latency row (447.9 ns at typical, 448.0 ns at fast).
The judged windows after READY read -53.4, -21.7, +35.4 and +64.8 mV at slow, where a settled
window reads +82 mV. Every whole-macro figure here has alkid_core from its extracted layout and
the other blocks schematic.

Cause
-----

Nothing precharges the NMOS follower couplings of alkid_conveyor (XCNP and XCNN, 1.5 pF each) when
the supply comes up with PD low. Power-down holds GNREF, and through XRNP and XRNN the gates GNP and
GNN, at VDD, close to their level, so every release from power-down found them charged. From a
power-up they start at 0 V and GNREF, fed by XMSR's single replica current of 4.6 uA at slow, has to
charge them. SETTLE's fast path ties the gates to GNREF, which was itself the slow node. At slow,
READY rose with GNP at 0.26 V and GNREF at 0.45 V against 0.94 V, and VG's swing was within 2% only
about 1 us after READY (schematic scratch runs of the conveyor and bias alone).

Every whole-macro deck started from the power-down operating point, and the only deck that
ramps the supply (function) checked wake and latency only after a later power-down.

Fix
---

- A gate detector in alkid_conveyor. A copy of the replica stack with its NMOS gates on GNP and GNN
  runs while SETTLE is high, and its current, mirrored from the output header's supply, is compared
  with half of the NMOS line's current. GATEOK rises once the copy carries two thirds of the replica
  current, with the gates 10 to 20 mV below their level.
- A charge boost of about four replica currents into GNREF while SETTLE is high and GATEOK is low.
  It is off in steady state and leaves the gates' level alone.
- alkid_top passes the bias block's check (now the net REFOK) to the sequencer as BIASOK only with
  GATEOK, and holds the sequencer in reset until then. Once READY is up the check no longer counts,
  so a common-mode step at the pins cannot reset the frames.

Three first tries were dropped, on schematic scratch runs of the conveyor and bias at slow. Six
replica stacks switched in by SETTLE made GNREF stiff, but after a release they pulled GNREF below
its level before the bias had come up, and VG's swing in the first judged window read 1.4% low where
it had read 0.6% high. Holding GNREF at VDD until BIASOK, as power-down does, delayed the release
case: VG's swing read 5.8% high at the first judged window. A boost alone, switched by a detector on
GNREF, met a 10 ns supply step, but in the 1 us ramp at slow GNREF reaches its level only as the
supply does, near READY, and VG's swing still read 8.5% low in the first judged window. So READY now
waits for the gates themselves.

The first cut of the detector drew its mirror from VDD and held DET down with a long NMOS whose gate
sat at VDD. It added 63 nA to the power-down current at fast (0.825 against 0.762 uA, `signoff sim`
of the supply deck, extracted core), most of it the mirror's subthreshold current and that NMOS's
gate current, so the mirror now hangs from the output header and the pull-down is gone. Its new
nodes also had no wire loads, and the supply deck at typical then stopped with a too small time step
45 ns after release. Wire loads of 2 to 5 fF on them, as on the block's other nodes, let it run
through.

Results
-------

The powerup deck before (`signoff sim` on the cells of commit 4caf90c) and after the change (CI
on a clean clone of commit 5c610c5):

========  =================  ======================  ===========  ==============
corner    READY (ns)         first judged window     settled      FLAG (ns)
========  =================  ======================  ===========  ==============
slow      970.5 -> 1150.5    -53.4 -> +79.0 mV       +82.7 mV     808.0 -> 448.0
typical   770.5 -> 910.4     +32.0 -> +74.9 mV       +70.8 mV     447.9 -> 448.0
fast      790.4 -> 790.4     +96.0 -> +98.2 mV       +71.0 mV     448.0 -> 448.0
========  =================  ======================  ===========  ==============

The scratch runs below are the CI decks of commit 5c610c5 with more nodes saved or with PD
changed. At slow GATEOK rose 5 ns after the supply reached 1.14 V, and in the first judged
window GNP was 3.1 mV below its settled mean and VG's swing 1.0% low. A release 110 ns after a
10 ns supply step with PD held high gave READY 100 ns later than before (430.5 against 330.5
ns) and a first judged window of 78.1 mV against 72.0 mV before, with 82.5 mV settled. A
release 200 ns after the 1 us ramp was the same before and after (READY 1430.5 ns, window 80.7
and 79.8 mV, this one with the first cut of the detector).

Costs, from the same CI run against the one on commit 7582221:

- The detector's gates load GNP and GNN, so G fell by 0.3% (2.529, 2.537 and 2.566 at slow,
  typical and fast against 2.537, 2.545 and 2.576), and the trip at code 8 rose by about
  0.03 dB (49.18, 49.54 and 47.07 mV against 49.01, 49.38 and 46.90 mV).
- Power-down current at fast 0.785 uA against 0.762 uA. Active current at typical 373.8 uA,
  unchanged, because the detector and the boost run only while SETTLE is high.
- pdrel's figures are unchanged but for the time steps: ready_after_release 410.29, 190.38 and
  190.33 ns (the same frames as 410.28, 190.38 and 190.33 ns), and the first judged window with
  a 60 mV tone 5.75% above the settled one at slow, where it read 6.28%.

Not mended here
---------------

With VREF rising in proportion to VDD, the bias block's supply detector, which compares 0.476 VDD
with VREF, passes at any supply, so REFOK rose at VDD 0.93, 0.76 and 0.68 V at slow, typical and
fast. At typical and fast GATEOK then passes early too, because the gates' level follows the supply,
and READY rose with the supply at 1.09 and 1.04 V. In the first judged window GNP read 10.6 mV
(typical) and 19.5 mV (fast) below its settled mean, and VG's swing 2.4% and 4.1% low. At fast that
window read 38% high (98.2 against 71.0 mV) before and after this change, from the rest of the
chain. The latency row was met at every corner, but READY did not yet wait for the supply when
the host's reference ramped with it. doc/notes/powerup-supply.rst mends that.
